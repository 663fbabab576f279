* wrdata record of a 1 kHz sine and its half for the FFT parser fixture
V1 a 0 SIN(0 1 1k)
R1 a b 1k
R2 b 0 1k

.control
set num_threads=1
tran 20u 6m
wrdata ngspice_sine_wrdata.txt v(a) v(b)
.endc

.end
