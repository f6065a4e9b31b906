.subckt level_up in out out_b vddd vdd vss

* input pull-downs
* xn2 takes its source from in, so the cell needs no inverter at vddd;
* the buffer that drives in sinks its current while b falls.
* gm/id 4.2 at l=0.45u (nmos_l450): 31 uA/um at vgs 1.08 V; 2 um wins
* against the latch pmos with margin for a slow nmos
xn1 a in vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 b vddd in vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled latch
* gm/id 1.4 at l=2u (pmos_l2000): 12 uA/um at vsg 2 V; narrow and long
* keeps the fight with the pull-downs short
xp1 a b vdd vdd sg13_hv_pmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp2 b a vdd vdd sg13_hv_pmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* output inverters for 60 fF each
* nmos_l450: 216 uA/um and pmos_l450: 63 uA/um at 2 V, so 1u and 2u
* swing 60 fF in about 2 ns
xn3 out a vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 out a vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4 out_b b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4 out_b b vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire loads of the latch nodes
* each runs about 15 um of Metal1 and gate poly inside the cell; without a load the time step
* collapses where the latch flips
xwire_a a vss cparasitic c=2f
xwire_b b vss cparasitic c=2f

.ends level_up
