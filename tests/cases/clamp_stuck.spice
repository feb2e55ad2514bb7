* clamp_stuck.spice    A clamp whose k never falls, which the bench must fail
.subckt tusmi_clamp x g vdd vss
Bk    k    vss V = v(vdd)
Rg    g    vss 1Meg
.ends tusmi_clamp
