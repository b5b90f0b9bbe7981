Kawfold sine: calibration, then 128 samples of a coherent full-scale sine
.include ../cells/stage.sp
.include ../cells/core.sp
.include ../cells/coarse.sp
.include ../cells/fine.sp
.include ../cells/kawfold.sp
.include cosim.inc
.include kawfold.inc

.param vcm=1.0 lsb=12.5m

* 13 cycles in 128 samples at 100 MS/s, 31.5 LSB peak (0.14 dB below full scale)
vsp sp 0 sin({vcm} {15.75*lsb} 10.15625meg)
vsn sn 0 sin({vcm} {-15.75*lsb} 10.15625meg)

.save v(elapsed) v(sp) v(sn) v(clock_source) v(valid) v(caldone) v(calfault) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* klu gives the default solver's codes here at four fifths of its time
.option klu

.control
* one thread a run; ngspice would start two
set num_threads=1
set wr_singlescale
set wr_vecnames

* the record starts 30 ns after cal_done, and the run ends 45 ns after its last sample
stop when v(elapsed) > 1.355
tran 0.1n 3u 0 0.3n

let vd = v(sp) - v(sn)
let clock = v(clock_source)
wrdata sine.txt vd clock valid caldone calfault code0 code1 code2 code3 code4 code5
rusage totalcputime
.endc
.end
