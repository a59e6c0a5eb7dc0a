GATES = [
    ("xdut.xcore.xvcoh.gate_p", "xdut.xcore.vbias_h", "h"),
    ("xdut.xcore.xvcoh.gate_n", "xdut.xcore.vbias_h", "h"),
    ("xdut.xcore.xvcol.gate_p", "xdut.xcore.vbias_l", "l"),
    ("xdut.xcore.xvcol.gate_n", "xdut.xcore.vbias_l", "l"),
]

# terminals of every thin-oxide device that sees a tank swing; a body tied to its source is not listed again
STRESS_DEVICES = {
    "vco_h pair": ["xdut.tank_h_p", "xdut.tank_h_n", "xdut.xcore.xvcoh.src"],
    "vco_h varactor p": ["xdut.xcore.xvcoh.sd", "xdut.xcore.xvcoh.gate_p", "0"],
    "vco_h varactor n": ["xdut.xcore.xvcoh.sd", "xdut.xcore.xvcoh.gate_n", "0"],
    "vco_l pair": ["xdut.tank_l_p", "xdut.tank_l_n", "xdut.xcore.xvcol.src"],
    "vco_l varactor p": ["xdut.xcore.xvcol.sd", "xdut.xcore.xvcol.gate_p", "0"],
    "vco_l varactor n": ["xdut.xcore.xvcol.sd", "xdut.xcore.xvcol.gate_n", "0"],
    "mixer quad 1": ["xdut.xcore.xmixer.drain_p", "xdut.tank_h_p", "xdut.xcore.xmixer.source_p"],
    "mixer quad 2": ["xdut.xcore.xmixer.drain_n", "xdut.tank_h_n", "xdut.xcore.xmixer.source_p"],
    "mixer quad 3": ["xdut.xcore.xmixer.drain_n", "xdut.tank_h_p", "xdut.xcore.xmixer.source_n"],
    "mixer quad 4": ["xdut.xcore.xmixer.drain_p", "xdut.tank_h_n", "xdut.xcore.xmixer.source_n"],
    "mixer rf p": ["xdut.xcore.xmixer.source_p", "xdut.xcore.xmixer.gate_p", "xdut.xcore.xmixer.tail", "0"],
    "mixer rf n": ["xdut.xcore.xmixer.source_n", "xdut.xcore.xmixer.gate_n", "xdut.xcore.xmixer.tail", "0"],
}
