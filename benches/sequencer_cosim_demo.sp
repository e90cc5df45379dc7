* risetrack sequencer d_cosim demonstration

.param vdd=1.8

* stimulus
vclk clk 0 pulse(0 {vdd} 1u 10n 10n 990n 4u)
vreset reset_n 0 {vdd}
venable enable 0 pwl(0 0 1.045u 0 1.055u {vdd} 29.995u {vdd} 30.005u 0 40.945u 0 40.955u {vdd})

* sequencer
aadc [ reset_n enable clk ] [ reset_n_d enable_d clk_d ] adc
adut [ reset_n_d enable_d clk_d ] [ ready_d clamp_d bias_en_d ] dut
adac [ ready_d clamp_d bias_en_d ] [ ready clamp bias_en ] dac

.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1n
.model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1n t_fall=1n

.control
set num_threads=1
tran 1n 60u
meas tran bias_up1 when v(bias_en)=0.9 rise=1
meas tran clamp_down1 when v(clamp)=0.9 fall=1
meas tran ready_up1 when v(ready)=0.9 rise=1
meas tran bias_down1 when v(bias_en)=0.9 fall=1
meas tran clamp_up1 when v(clamp)=0.9 rise=1
meas tran ready_down1 when v(ready)=0.9 fall=1
meas tran bias_up2 when v(bias_en)=0.9 rise=2
meas tran clamp_down2 when v(clamp)=0.9 fall=2
meas tran ready_up2 when v(ready)=0.9 rise=2
.endc

.end
