* broken.sp: deck whose second resistor has no value
vin in 0 1.0
r1 in mid 1k
r2 mid 0
.control
set num_threads=1
op
let half = v(mid)
echo "divider.mid_v = $&half"
.endc
.end
