lorband bias taps and splitter settling from en_bias
.include spice/lorband.spice
.include benches/fixture.spice

.param t_bias=10n edge=100p
* the reference current's own error, for the tolerance that the controller's wait covers
.param ibias_error=0
vsupply vdd 0 {vdd}
vtune vtune_src 0 0.9
vref vref_src 0 0.9
ven_bias en_bias_in 0 pwl(0 0 {t_bias} 0 {t_bias+edge} {vdd})
ven_h en_h_in 0 0
ven_l en_l_in 0 0
ven_if en_if_in 0 0

xfixture vdd vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n fixture
xdut vdd 0 vtune vref ibias en_bias en_h en_l en_if if_p if_n lorband
itrim vdd ibias {20u*ibias_error}

.control
set wr_singlescale
set wr_vecnames
save v(en_bias) v(xdut.xcore.vbias_h) v(xdut.xcore.vbias_l) v(xdut.xcore.vtune_l)
tran 5n 60u 0 5n
wrdata settle v(en_bias) v(xdut.xcore.vbias_h) v(xdut.xcore.vbias_l) v(xdut.xcore.vtune_l)
.endc
.end
