* TESTER DRIVE
* during trim the tester holds each code pin at level (a 1) or 0 V (a 0) through rdrive,
* whatever the output does
.subckt tester_pins vss code0 code1 code2 code3 code4 code=0 level=0.8 rdrive=10k
.param bit0 = {floor(code/1) - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
vdrive0 drive0 vss {level*bit0}
vdrive1 drive1 vss {level*bit1}
vdrive2 drive2 vss {level*bit2}
vdrive3 drive3 vss {level*bit3}
vdrive4 drive4 vss {level*bit4}
rdrive0 drive0 code0 {rdrive}
rdrive1 drive1 code1 {rdrive}
rdrive2 drive2 code2 {rdrive}
rdrive3 drive3 code3 {rdrive}
rdrive4 drive4 code4 {rdrive}
.ends tester_pins
