.subckt vco_l vdd vss ib en vctl vbias out_p out_n
xcore vdd vss ib en vctl vbias out_p out_n vco_core_l
xcoil out_p out_n vdd vss coil l=6.6n f0=2.03g q=10
.ends vco_l
