* control logic in d_cosim: smoke test with the override codes

* The logic runs in Icarus through ngspice's ivlng shim. The first node of each vector is the
* MSB of the wrapper's din or dout.
.model ctl d_cosim simulation="ivlng" sim_args=["ctl.vvp"] delay=20p
.model tocosim adc_bridge(in_low=0.35 in_high=0.35 rise_delay=10p fall_delay=10p)
.model fromcosim dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)

* 400 MHz reference, divider output a quarter period later, latch outputs
Vref ref_ck 0 pulse(0 0.7 0.5n 10p 10p 1.24n 2.5n)
Vdiv div_ck 0 pulse(0 0.7 1.125n 10p 10p 1.24n 2.5n)
Vrst rst_n 0 pwl(0 0 3n 0 3.01n 0.7)
Vbb0 bb0 0 pulse(0 0.7 1.75n 10p 10p 2.49n 5n)
Vbb1 bb1 0 0.7
Vbb2 bb2 0 0
Vnsel1 nsel1 0 0
Vnsel0 nsel0 0 0

Ain [ref_ck rst_n div_ck bb0 bb1 bb2 nsel1 nsel0]
+ [d_ref_ck d_rst_n d_div_ck d_bb0 d_bb1 d_bb2 d_nsel1 d_nsel0] tocosim
Actl [d_ref_ck d_rst_n d_div_ck d_bb0 d_bb1 d_bb2 d_nsel1 d_nsel0]
+ [d_cen14 d_cen13 d_cen12 d_cen11 d_cen10 d_cen9 d_cen8 d_cen7
+ d_cen6 d_cen5 d_cen4 d_cen3 d_cen2 d_cen1 d_cen0 d_f8
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_inj_en d_fall d_dly4 d_dly3 d_dly2 d_dly1 d_dly0 d_lock] ctl
Aout [d_cen14 d_cen13 d_cen12 d_cen11 d_cen10 d_cen9 d_cen8 d_cen7
+ d_cen6 d_cen5 d_cen4 d_cen3 d_cen2 d_cen1 d_cen0 d_f8
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_inj_en d_fall d_dly4 d_dly3 d_dly2 d_dly1 d_dly0 d_lock]
+ [cen14 cen13 cen12 cen11 cen10 cen9 cen8 cen7
+ cen6 cen5 cen4 cen3 cen2 cen1 cen0 f8
+ f7 f6 f5 f4 f3 f2 f1 f0
+ inj_en fall dly4 dly3 dly2 dly1 dly0 lock] fromcosim

* a kit buffer input on each output
Ccen14 cen14 0 0.6f
Ccen13 cen13 0 0.6f
Ccen12 cen12 0 0.6f
Ccen11 cen11 0 0.6f
Ccen10 cen10 0 0.6f
Ccen9 cen9 0 0.6f
Ccen8 cen8 0 0.6f
Ccen7 cen7 0 0.6f
Ccen6 cen6 0 0.6f
Ccen5 cen5 0 0.6f
Ccen4 cen4 0 0.6f
Ccen3 cen3 0 0.6f
Ccen2 cen2 0 0.6f
Ccen1 cen1 0 0.6f
Ccen0 cen0 0 0.6f
Cf8 f8 0 0.6f
Cf7 f7 0 0.6f
Cf6 f6 0 0.6f
Cf5 f5 0 0.6f
Cf4 f4 0 0.6f
Cf3 f3 0 0.6f
Cf2 f2 0 0.6f
Cf1 f1 0 0.6f
Cf0 f0 0 0.6f
Cinj_en inj_en 0 0.6f
Cdly4 dly4 0 0.6f
Cdly3 dly3 0 0.6f
Cdly2 dly2 0 0.6f
Cdly1 dly1 0 0.6f
Cdly0 dly0 0 0.6f
Clock lock 0 0.6f
Cfall fall 0 0.6f

.tran 0.78p 100n

.control
set num_threads=1
run
rusage tranpoints trantime totiter
let tran_end = time[length(time)-1]
print tran_end
meas tran reset_cen14 find v(cen14) at=2n
meas tran reset_cen13 find v(cen13) at=2n
meas tran reset_cen12 find v(cen12) at=2n
meas tran reset_cen11 find v(cen11) at=2n
meas tran reset_cen10 find v(cen10) at=2n
meas tran reset_cen9 find v(cen9) at=2n
meas tran reset_cen8 find v(cen8) at=2n
meas tran reset_cen7 find v(cen7) at=2n
meas tran reset_cen6 find v(cen6) at=2n
meas tran reset_cen5 find v(cen5) at=2n
meas tran reset_cen4 find v(cen4) at=2n
meas tran reset_cen3 find v(cen3) at=2n
meas tran reset_cen2 find v(cen2) at=2n
meas tran reset_cen1 find v(cen1) at=2n
meas tran reset_cen0 find v(cen0) at=2n
meas tran reset_f8 find v(f8) at=2n
meas tran reset_f7 find v(f7) at=2n
meas tran reset_f6 find v(f6) at=2n
meas tran reset_f5 find v(f5) at=2n
meas tran reset_f4 find v(f4) at=2n
meas tran reset_f3 find v(f3) at=2n
meas tran reset_f2 find v(f2) at=2n
meas tran reset_f1 find v(f1) at=2n
meas tran reset_f0 find v(f0) at=2n
meas tran reset_inj_en find v(inj_en) at=2n
meas tran reset_dly4 find v(dly4) at=2n
meas tran reset_dly3 find v(dly3) at=2n
meas tran reset_dly2 find v(dly2) at=2n
meas tran reset_dly1 find v(dly1) at=2n
meas tran reset_dly0 find v(dly0) at=2n
meas tran reset_lock find v(lock) at=2n
meas tran reset_fall find v(fall) at=2n
meas tran mid_cen14 find v(cen14) at=50n
meas tran mid_cen13 find v(cen13) at=50n
meas tran mid_cen12 find v(cen12) at=50n
meas tran mid_cen11 find v(cen11) at=50n
meas tran mid_cen10 find v(cen10) at=50n
meas tran mid_cen9 find v(cen9) at=50n
meas tran mid_cen8 find v(cen8) at=50n
meas tran mid_cen7 find v(cen7) at=50n
meas tran mid_cen6 find v(cen6) at=50n
meas tran mid_cen5 find v(cen5) at=50n
meas tran mid_cen4 find v(cen4) at=50n
meas tran mid_cen3 find v(cen3) at=50n
meas tran mid_cen2 find v(cen2) at=50n
meas tran mid_cen1 find v(cen1) at=50n
meas tran mid_cen0 find v(cen0) at=50n
meas tran mid_f8 find v(f8) at=50n
meas tran mid_f7 find v(f7) at=50n
meas tran mid_f6 find v(f6) at=50n
meas tran mid_f5 find v(f5) at=50n
meas tran mid_f4 find v(f4) at=50n
meas tran mid_f3 find v(f3) at=50n
meas tran mid_f2 find v(f2) at=50n
meas tran mid_f1 find v(f1) at=50n
meas tran mid_f0 find v(f0) at=50n
meas tran mid_inj_en find v(inj_en) at=50n
meas tran mid_dly4 find v(dly4) at=50n
meas tran mid_dly3 find v(dly3) at=50n
meas tran mid_dly2 find v(dly2) at=50n
meas tran mid_dly1 find v(dly1) at=50n
meas tran mid_dly0 find v(dly0) at=50n
meas tran mid_lock find v(lock) at=50n
meas tran mid_fall find v(fall) at=50n
meas tran end_cen14 find v(cen14) at=99n
meas tran end_cen13 find v(cen13) at=99n
meas tran end_cen12 find v(cen12) at=99n
meas tran end_cen11 find v(cen11) at=99n
meas tran end_cen10 find v(cen10) at=99n
meas tran end_cen9 find v(cen9) at=99n
meas tran end_cen8 find v(cen8) at=99n
meas tran end_cen7 find v(cen7) at=99n
meas tran end_cen6 find v(cen6) at=99n
meas tran end_cen5 find v(cen5) at=99n
meas tran end_cen4 find v(cen4) at=99n
meas tran end_cen3 find v(cen3) at=99n
meas tran end_cen2 find v(cen2) at=99n
meas tran end_cen1 find v(cen1) at=99n
meas tran end_cen0 find v(cen0) at=99n
meas tran end_f8 find v(f8) at=99n
meas tran end_f7 find v(f7) at=99n
meas tran end_f6 find v(f6) at=99n
meas tran end_f5 find v(f5) at=99n
meas tran end_f4 find v(f4) at=99n
meas tran end_f3 find v(f3) at=99n
meas tran end_f2 find v(f2) at=99n
meas tran end_f1 find v(f1) at=99n
meas tran end_f0 find v(f0) at=99n
meas tran end_inj_en find v(inj_en) at=99n
meas tran end_dly4 find v(dly4) at=99n
meas tran end_dly3 find v(dly3) at=99n
meas tran end_dly2 find v(dly2) at=99n
meas tran end_dly1 find v(dly1) at=99n
meas tran end_dly0 find v(dly0) at=99n
meas tran end_lock find v(lock) at=99n
meas tran end_fall find v(fall) at=99n
.endc
.end
