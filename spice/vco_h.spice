.subckt vco_h vdd vss ib en vctl vbias out_p out_n
xcore vdd vss ib en vctl vbias out_p out_n vco_core_h
xcoil out_p out_n vdd vss coil l=4.8n f0=2.76g q=10
.ends vco_h
