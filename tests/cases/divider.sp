resistor divider with a known output
vsupply top 0 3
rupper top middle 2k
rlower middle 0 1k

.control
op
let middle_v = v(middle)
echo middle_v = $&middle_v
.endc
.end
