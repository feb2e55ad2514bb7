Resistor divider whose control block names a missing vector
* ------------------------------------------------------------------------------
* broken.sp    Failing deck for the model bench's runner
* ------------------------------------------------------------------------------
V1    in    0     1.8
R1    in    mid   1k
R2    mid   0     2k

* ngspice goes on after this failed line and exits 0, so only the log shows it.
.control
op
let vmid = v(nowhere)
echo "op_vmid = 1.2"
wrdata divider.txt v(mid)
.endc
.end
