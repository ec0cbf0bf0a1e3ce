first clock edge with a clock that never starts, which must fail

vhalf half 0 0.9
vpd pd 0 pwl(0 1.8 20n 1.8 20.1n 0)
vclock ck_ref 0 0
rpd pd 0 1k
rclock ck_ref 0 1k

.tran 10p 60n

.control
run
source benches/measure/first_edge.ctl
echo "start_ns = $&start_ns"
.endc
.end
