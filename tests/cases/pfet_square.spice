* pfet_square.spice    Square-law stand-in for the kit's pfet_01v8
* No channel-length modulation, so a mirror of two equal devices in saturation
* copies its diode current exactly: 20 uA at V_SG = 0.641 V for w = 160, l = 4.
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
M1 d g s b psquare w={w*1u} l={l*1u}
.model psquare pmos level=1 vto=-0.5 kp=50u lambda=0
.ends sky130_fd_pr__pfet_01v8
