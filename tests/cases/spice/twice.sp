* same figure printed twice
vin in 0 dc 1.2
r1 in out 1k
r2 out 0 3k

.control
set num_threads=1
op
let vout = v(out)
print vout
echo "vout = $&vout"
.endc
.end
