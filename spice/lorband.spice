* lorband: the drawn core with the two coils, which stay lumped models outside it
* build/layout/lorband_core_wiring.spice is the core with the wiring capacitance of the top cell's extraction

.include spice/coil.spice
.include build/layout/lorband_core_wiring.spice

.subckt lorband vdd vss vtune vref ibias en_bias en_h en_l en_if if_p if_n
xcore vdd vss vtune vref ibias en_bias en_h en_l en_if if_p if_n tank_h_p tank_h_n tank_l_p tank_l_n lorband_core
xcoilh tank_h_p tank_h_n vdd vss coil l=4.8n f0=2.76g q=10
xcoill tank_l_p tank_l_n vdd vss coil l=6.6n f0=2.03g q=10
.ends lorband
