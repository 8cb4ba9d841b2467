Hatvane clock phases and calibration enables
* ============================================================================
* clock.sp   phase skew and the start kick's stagger around power-down
* ============================================================================
.include kit_typical.inc
.include bench_models.sp
.include ../circuits/clock.sp

* supplies
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}

* pin drivers
vclk    clk_in  0  pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
vpd     pd_in   0  pwl(0 0 300n 0 300.1n {vdd} 405n {vdd} 405.1n 0)
vcal    cal_in  0  pwl(0 0 90n 0 90.1n {vdd})
xdclk   clk_in  clk  vbench 0  driver
xdpd    pd_in   pd   vbench 0  driver
xdcal   cal_in  cal  vbench 0  driver

xdut clk pd cal clkf clkd pdi cal_a cal_b vdd 0 clock

* loads, as in the stage
cf  clkf  0  150f
cd  clkd  0  100f

.options reltol=1e-4 method=gear
.tran 20p 600n

* flash phase after clk rising, DAC phase after clk falling
* Read a clock after the restart, because the restart flops power up unset
* and the edges counted from t = 0 then pair with different clocks.
.meas tran clk_rise  when v(clk)=0.6  rise=1 td=505n
.meas tran clkf_rise when v(clkf)=0.6 rise=1 td=505n
.meas tran clk_fall  when v(clk)=0.6  fall=1 td=505n
.meas tran clkd_rise when v(clkd)=0.6 rise=1 td=505n
.meas tran flash_delay_ns param='(clkf_rise - clk_rise) * 1e9'
.meas tran dac_delay_ns   param='(clkd_rise - clk_fall) * 1e9'
.meas tran phase_skew_ps  param='(clkd_rise - clk_fall - clkf_rise + clk_rise) * 1e12'

* stagger of the feedback switches at cal and again after a power-down
.meas tran cal_a_rise  when v(cal_a)=0.6 rise=1
.meas tran cal_b_rise  when v(cal_b)=0.6 rise=1
.meas tran cal_b_fall  when v(cal_b)=0.6 fall=1
.meas tran cal_a_again when v(cal_a)=0.6 rise=2
.meas tran cal_b_again when v(cal_b)=0.6 rise=2
.meas tran stagger_ns        param='(cal_b_rise - cal_a_rise) * 1e9'
.meas tran stagger_wakeup_ns param='(cal_b_again - cal_a_again) * 1e9'

* first whole phases after the power-down ends at 405 ns, clk high
.meas tran clkf_restart when v(clkf)=0.6 rise=1 td=405n
.meas tran clkd_restart when v(clkd)=0.6 rise=1 td=405n
.meas tran clkf_width   trig v(clkf) val=0.6 rise=1 td=405n targ v(clkf) val=0.6 fall=1 td=405n
.meas tran restart_flash_ns param='(clkf_restart - 405n) * 1e9'
.meas tran restart_dac_ns   param='(clkd_restart - 405n) * 1e9'
.meas tran restart_width_ns param='clkf_width * 1e9'
.end
