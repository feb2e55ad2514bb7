v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* tusmi_tb.sch    One TUSMI instance for the symbol's netlist check
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {tusmi.sym} 0 0 0 0 {name=XDUT}
C {ipin.sym} -100 -40 0 0 {name=p1 lab=iref}
C {ipin.sym} -100 0 0 0 {name=p2 lab=code0}
C {ipin.sym} -100 20 0 0 {name=p3 lab=code1}
C {ipin.sym} -100 40 0 0 {name=p4 lab=code2}
C {ipin.sym} -100 60 0 0 {name=p8 lab=range}
C {opin.sym} 100 0 0 0 {name=p5 lab=out}
C {iopin.sym} 0 -80 3 0 {name=p6 lab=vdd}
C {iopin.sym} 0 100 1 0 {name=p7 lab=vss}
