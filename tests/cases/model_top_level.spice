.subckt other a b
r1 a b 1k
.ends other

.subckt top inp inn outp outn vdd vss
xfirst inp inn mid_p mid_n vdd vss stage l=15n length=5.5
+ couple=22.2
xsecond mid_p mid_n outp outn vdd vss stage l=15n length=5.5 couple=22.2
cwire_midp mid_p vss 15f
cwire_midn mid_n vss 15f
cwire_midp_extra mid_p vss 5f $ second piece of the same net
.ends top
