.subckt comparator inp inn strobe strobe_b out vddd vdd vss
* strobe is not used inside: strobe_b alone opens the tail and releases the reset

* tail switch
* long and narrow, so that it starves the pair into moderate inversion (pmos_l4000 at 2 V: 5.9 uA/um)
xtail tail strobe_b vdd vdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
* 148 um2 a device: 4.5 mV um gives 0.52 mV for the pair, and full inversion stays under 0.7 pF at ff;
* the kit's 3 nm spread of each length, which no area shrinks, adds about 0.17 mV
* gm/id 11 at l=4u (pmos_l4000): 0.08 uA/um, about 3 uA a side while integrating
xina da inp tail vdd sg13_hv_pmos w=37u l=4u as=12.58p ad=12.58p ps=74.68u pd=74.68u
xinb db inn tail vdd sg13_hv_pmos w=37u l=4u as=12.58p ad=12.58p ps=74.68u pd=74.68u

* cross-coupled pmos
* gm/id 7 at l=2u (pmos_l2000): 0.5 uA/um; 16 um2 keeps its threshold's share of the offset near
* 0.03 mV, and the kit's 3 nm length spread adds about 0.06 mV
xlpa xa xb da vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlpb xb xa db vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cross-coupled nmos
* gm/id 8 at l=4u (nmos_l4000): 0.5 uA/um; 16 um2 holds its share to 0.15 mV, more area slows the decision
xlna xa xb vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlnb xb xa vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset of the pair drains
* the tail opens while strobe_b still holds these partly on, so their mismatch reaches the offset;
* l=2u (nmos_l2000 at 2 V: 53 uA/um) weakens that overlap and still empties the node in a few ns
xrda da strobe_b vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdb db strobe_b vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset of the latch outputs
* minimum switch (nmos_l450 at 2 V: 216 uA/um)
xrxa xa strobe_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrxb xb strobe_b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch output inverters
* they isolate xa and xb from the state of the set-reset latch, which would otherwise give hysteresis;
* the switching point sits near 1.3 V, above the level that xa and xb reach together before they part
* (nmos_l450 at 1.5 V: 106 uA/um, pmos_l450 at 1.5 V: 28 uA/um)
xipa sa xa vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xina2 sa xa vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xipb sb xb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinb2 sb xb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set-reset latch
* nand pair with active-low inputs, holding while the comparator resets; minimum devices
xq1p q sb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq2p q qb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq1n q sb nq vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq2n nq qb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb1p qb sa vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb2p qb q vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb1n qb sa nqb vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb2n nqb q vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter on vddd
* the pmos sees only vddd of drive; pmos_l450 at 1.08 V gives 8 uA/um, so 2 um charges 10 fF in about 1 ns
xop out qb vddd vddd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xon out qb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads, about 0.1 fF per um of Metal1 and Metal2
* tail: the strap along the sources of both 37 um pair devices, about 40 um
* da, db: each pair drain to its cross-coupled pmos and reset switch, about 40 um
* xa, xb: the cross-coupled gates, a reset switch and an inverter gate, about 25 um
xwtail tail vss cparasitic c=4f
xwda da vss cparasitic c=4f
xwdb db vss cparasitic c=4f
xwxa xa vss cparasitic c=2.5f
xwxb xb vss cparasitic c=2.5f

* sa, sb, q, qb: short runs between the inverters and the set-reset latch, about 20 um;
* they also keep the latch edges from stalling the gear integrator
* nq, nqb: the shared diffusion of a stacked pair and a short strap
xwsa sa vss cparasitic c=2f
xwsb sb vss cparasitic c=2f
xwq q vss cparasitic c=2f
xwqb qb vss cparasitic c=2f
xwnq nq vss cparasitic c=0.5f
xwnqb nqb vss cparasitic c=0.5f

* power-up state of the set-reset latch
* the latch also has a balanced solution drawing about 0.16 mA, which an operating point
* from zero finds and a noiseless transient never leaves; this guess steers it to out = 0
.nodeset v(q)=0 v(qb)=3

.ends comparator
