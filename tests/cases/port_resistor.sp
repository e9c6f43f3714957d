port measurement on a known resistor
.param rload = 200
.param pin_dbm = -17
.param vs_peak = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
vsrc src 0 sin(0 {vs_peak} 900meg 0 0 30)
rsrc src port 50
vport port load 0
rl load 0 {rload}
.control
tran 5p 20n 10n
write port_resistor.raw v(port) i(vport)
.endc
.end
