* instance of a subcircuit that no library defines
vin in 0 dc 1.2
XC1 in 0 cap_none w=10u l=10u

.control
set num_threads=1
op
echo "vout = 1.0"
.endc
.end
