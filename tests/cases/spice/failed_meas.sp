* crossing that the waveform never reaches
vin in 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 0.1n 20n
meas tran t_cross when v(out)=5 rise=1
echo "vout = 1.0"
.endc
.end
