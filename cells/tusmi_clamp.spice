* ------------------------------------------------------------------------------
* tusmi_clamp.spice    Gate-line clamp, holds g at vss while x is low
* ------------------------------------------------------------------------------
* Without a reference x falls to vss, and the native M3 still feeds Y when hot,
* so the array would conduct. The clamp pulls G, after the filter, to vss
* instead of Y, so that it lies outside the Wilson loop and cannot chatter with
* it; Y reaches G only through Rf's 5 MOhm, a load of at most 0.1 uA.
.subckt tusmi_clamp x g vdd vss
* x:I g:B vdd:B vss:B

* inverter from x, weak pull-up so that the threshold sits near the nfet's Vt
XKP1  k   x   kp  vdd sky130_fd_pr__pfet_01v8     w=0.5  l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, l of 40, at most 75 nA with x at 0.77 V (make clamp, make crossings); w = 0.42 um falls in a bin with a negative Pclm at ss
XKP2  kp  x   vdd vdd sky130_fd_pr__pfet_01v8     w=0.5  l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKN   k   x   vss vss sky130_fd_pr__nfet_01v8     w=1    l=1  nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ threshold 0.39 V to 0.60 V (make clamp, make crossings), under the 0.78 V that x reaches at least in use

* clamp on G
XKC   g   k   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=4  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ on, sinks 6.3 uA or more from g at 0.75 V; long, so it passes at most 21 pA with x at 0.77 V (make clamp, make crossings)
.ends tusmi_clamp
