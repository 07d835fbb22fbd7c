Two-pole loop of known margin, broken by the Tian probe between DRV and GATE

* HAND VALUE
* The loop gain around the break is
*   T(s) = gm1*R1 * k * Rload/(Rout+Rload) / ((1 + s/w1)(1 + s/w2))
*        = 100 * 40 * 0.25 / ((1 + s/w1)(1 + s/w2)) = 1000 / (...)
* with f1 = 1/(2 pi R1 C1) = 100 Hz and f2 = 1/(2 pi R2 C2) = 100 kHz.
* Rout and Rload load the break 3:1. With a = 4000/((1 + s/w1)(1 + s/w2)),
* the voltage ratio alone is a + 3 and never falls below 1, and the current
* ratio alone, (a + 1)/3, reads a margin near 64 degrees.
* Well above f1, |T| = (1000 f1/f) / sqrt(1 + (f/f2)^2). With y = fc/f2
* this gives y^2 (1 + y^2) = 1, so y^2 = (sqrt(5) - 1)/2 and y = 0.7862,
* fc = 78.6 kHz. Then
*   pm = 180 - atan(fc/f1) - atan(fc/f2) = 90 + atan(f1/fc) - atan(0.7862)
*      = 90 + 0.073 - 38.17 = 51.90 degrees
* and the phase never reaches -180, so there is no gain margin.

* FIRST POLE, GAIN 100
G1 0 n1 gate 0 1m
R1 n1 0 100k
C1 n1 0 15.9155n

* SECOND POLE
E2 n2a 0 n1 0 1
R2 n2a n2 10k
C2 n2 0 159.155p

* INVERTING DRIVER, GAIN 40, 30 KOHM OUT INTO 10 KOHM
E3 n3 0 n2 0 -40
Rout n3 drv 30k
Rload gate 0 10k

* TIAN PROBE
Vprobe gate drv dc 0 ac 1
Iprobe 0 drv dc 0 ac 0

.control
set num_threads=1
ac dec 40 10m 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10m 100meg
let va = ac1.v(drv)
let vb = ac1.v(gate)
let ib = -i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata tian.txt va vb ib
.endc
.end
