vsupply top 0 {vdd}
rtop top mid 10k
rbottom mid 0 10k

.control
set num_threads=1
op
let vmid = v(mid)
print vmid
.endc

.end
