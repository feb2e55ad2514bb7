v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* tusmi.sym    Symbol of the TUSMI top cell
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @@iref @@out @@code0 @@code1 @@code2 @@range @@vdd @@vss @symname"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 80 80 80 {}
L 4 -80 -60 -80 80 {}
L 4 80 -60 80 80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 -80 0 -60 {}
L 4 -100 60 -80 60 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=code0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=code1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=code2 dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=range dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {iref} -75 -46 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {code0} -75 -6 0 0 0.2 0.2 {}
T {code1} -75 14 0 0 0.2 0.2 {}
T {code2} -75 34 0 0 0.2 0.2 {}
T {vdd} 4 -58 0 0 0.2 0.2 {}
T {range} -75 54 0 0 0.2 0.2 {}
T {vss} 4 66 0 0 0.2 0.2 {}
T {@symname} -22 -28 0 0 0.3 0.3 {}
T {@name} 84 -78 0 0 0.2 0.2 {}
