* transient far longer than any time-out in the tests
vin in 0 sin(0 1 1meg)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 1p 1
echo "vout = 1.0"
.endc
.end
