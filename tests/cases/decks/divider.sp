* divider.sp: resistive divider that prints one figure
vin in 0 1.0
r1 in mid 1k
r2 mid 0 1k
.control
set num_threads=1
op
let half = v(mid)
echo "divider.mid_v = $&half"
.endc
.end
