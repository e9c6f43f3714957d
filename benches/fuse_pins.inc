* FUSE DRIVER
* each code pin is held statically at vout (a 1) or vss (a 0) through the driver's resistance
.subckt fuse_pins vout vss code0 code1 code2 code3 code4 code=0 rdrive=100k
.param bit0 = {floor(code/1) - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
rhi0 vout code0 {bit0 > 0.5 ? rdrive : 1e13}
rlo0 code0 vss {bit0 > 0.5 ? 1e13 : rdrive}
rhi1 vout code1 {bit1 > 0.5 ? rdrive : 1e13}
rlo1 code1 vss {bit1 > 0.5 ? 1e13 : rdrive}
rhi2 vout code2 {bit2 > 0.5 ? rdrive : 1e13}
rlo2 code2 vss {bit2 > 0.5 ? 1e13 : rdrive}
rhi3 vout code3 {bit3 > 0.5 ? rdrive : 1e13}
rlo3 code3 vss {bit3 > 0.5 ? 1e13 : rdrive}
rhi4 vout code4 {bit4 > 0.5 ? rdrive : 1e13}
rlo4 code4 vss {bit4 > 0.5 ? 1e13 : rdrive}
.ends fuse_pins
