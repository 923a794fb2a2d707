* resistive divider: R1 and R2 share the output noise as R1 R2^2 to R2 R1^2
vin in 0 dc 0 ac 1
r1 in out {rtop}
r2 out 0 {rbottom}
.param rtop=1k rbottom=3k
.control
noise v(out) vin lin 3 1e6 3e6 1
setplot noise1
set filetype=ascii
write parts.raw
.endc
.end
