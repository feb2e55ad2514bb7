Resistor divider, 1.8 V into 1k over 2k
* ------------------------------------------------------------------------------
* divider.sp    Known-answer deck for the model bench's runner
* ------------------------------------------------------------------------------
V1    in    0     1.8
R1    in    mid   1k
R2    mid   0     2k

.control
op
let vmid = v(mid)
echo "op_vmid = $&vmid"
wrdata divider.txt v(mid)
.endc
.end
