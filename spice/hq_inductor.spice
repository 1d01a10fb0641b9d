.subckt hq_inductor a b sub l=10n

* COIL
* series loss sets Q = 15 at 2.45 GHz
lcoil a middle {l}
rloss middle b {2*3.14159265*2.45e9*l/15}

* END CAPACITANCE
* 5 fF per nH to the substrate at each end
cend_a a sub {l*5e-6}
cend_b b sub {l*5e-6}

.ends hq_inductor
