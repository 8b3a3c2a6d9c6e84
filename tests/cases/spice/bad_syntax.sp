* element line with a broken parameter
vin in 0 dc 1.2
r1 in out 1k
c1 out 0 1p 2p foo=

.control
set num_threads=1
op
echo "vout = 1.0"
.endc
.end
