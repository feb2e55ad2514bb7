Resistor divider whose figure is printed as text
* ------------------------------------------------------------------------------
* garbled.sp    Garbled-figure deck for the model bench's runner
* ------------------------------------------------------------------------------
V1    in    0     1.8
R1    in    mid   1k
R2    mid   0     2k

.control
op
echo "op_vmid = twelve"
wrdata divider.txt v(mid)
.endc
.end
