Resistor divider, 1.8 V into a set resistor over 2k
* ------------------------------------------------------------------------------
* divider_param.sp    Known-answer deck with a parameter for the runner
* ------------------------------------------------------------------------------
.param top=1k
V1    in    0     1.8
R1    in    mid   {top}
R2    mid   0     2k

.control
op
let vmid = v(mid)
echo "op_vmid = $&vmid"
wrdata divider_param.txt v(mid)
.endc
.end
