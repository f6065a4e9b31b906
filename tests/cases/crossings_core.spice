* core, extracted by Magic
.subckt core ap an vdd vss
C0 ap vss 1.5f
.ends core
