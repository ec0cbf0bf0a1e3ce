first clock edge after power-down on known waveforms

* pd falls at 20 ns; the clock rises at 10 ns, falls at 30 ns and rises again at 45 ns
vhalf half 0 0.9
vpd pd 0 pwl(0 1.8 20n 1.8 20.1n 0)
vclock ck_ref 0 pwl(0 0 10n 0 10.1n 1.8 30n 1.8 30.1n 0 45n 0 45.1n 1.8 60n 1.8)
rpd pd 0 1k
rclock ck_ref 0 1k

.tran 10p 60n

.control
run
source benches/measure/first_edge.ctl

* Take the rising edge after pd, not the fall or the edge before
if abs(start_ns - 25) lt 0.01
  echo "check start = pass"
else
  echo "check start = fail $&start_ns"
end
.endc
.end
