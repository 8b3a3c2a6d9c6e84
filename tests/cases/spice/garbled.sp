* figure line that is not a number
vin in 0 dc 1.2
r1 in out 1k
r2 out 0 3k

.control
set num_threads=1
op
echo "cap = abc"
.endc
.end
