* one cap_cmim at 1 kHz, tt corner
.lib cornerCAP.lib cap_typ

vdrive top 0 dc 0 ac 1
XC1 top 0 cap_cmim w=57.735u l=57.735u

.control
set num_threads=1
ac lin 1 1k 1k

* capacitance from the drive current
let f = real(frequency)
let vac = real(v(top))
let c_pf = imag(-i(vdrive))/(2*pi*f*vac)*1e12
echo "c_pf = $&c_pf"
.endc
.end
