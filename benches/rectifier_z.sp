rectifier large-signal input impedance at -17 dBm on 100 kOhm

.param pav_uw=13.1
.param rs_kohm=55
.param cp_ff=8.2
.param ctot_ff=27
.param vout0_v=0.947
.param fin=900e6
.param vsrc={sqrt(8*rs_kohm*1e3*pav_uw*1e-6)}
.param ltank={1/((2*3.14159265358979*fin)**2*ctot_ff*1e-15)}
.csparam fin_c={fin}
.csparam ctot_c={ctot_ff}

* SOURCE
* Floating Thevenin source split over both legs, with the rest of the L-match as a lossless
* tank (cmatch and ltank, resonant with the rectifier at 900 MHz) so that the harmonics see
* the bank's capacitive short. The impedance is taken at the rectifier side of vip and vin.
* cp_ff is only the first guess: the control section measures the cell's own Cp and sets
* cmatch from it, as the bank's trim does in the macro.
vsp sp mid sin(0 {vsrc/2} {fin})
vsn mid sn sin(0 {vsrc/2} {fin})
rsp sp ap {rs_kohm*500}
rsn sn an {rs_kohm*500}
ltank ap an {ltank}
cmatch ap an {(ctot_ff-cp_ff)*1e-15}

* WIRE LOAD
vip ap rfp 0
vin an rfn 0
xwirep rfp 0 cparasitic c=1f
xwiren rfn 0 cparasitic c=1f

* RECTIFIER AND LOAD
* gp1 and gp2 are ports so that the floating wells of DP1 and DP2 hang on them beside the
* rectifier, with those of DF3 and DF4 on the legs.
.include spice/lobrect_rectifier_wells.spice
xdut rfp rfn vout 0 gp1 gp2 lobrect_rectifier
xwells rfp rfn gp1 gp2 0 lobrect_rectifier_wells
rload vout 0 100k
cload vout 0 10p

.ic v(vout)={vout0_v} v(rfp)={vout0_v/2} v(rfn)={vout0_v/2}
+ v(gp1)={vout0_v-0.25} v(gp2)={vout0_v-0.25} v(xdut.gn1)=0.25 v(xdut.gn2)=0.25
.save v(rfp) v(rfn) v(vout) i(vip) i(vin)

.control
* MATCH TO THE CELL
* 600 cycles with the guessed tank, Cp over the last 150 at the cell's side of vip and vin,
* then cmatch set so that the shunt capacitance is the match's total again.
let tune_end = 600/fin_c
tran 20p $&tune_end
linearize v(rfp) v(rfn) i(vip) i(vin)
let omega = 2*pi*fin_c
let nwin = floor(150/fin_c/20p)
let last = length(time)-1
let first = last-nwin+1
let tt = time[first,last]
let vd = v(rfp)[first,last]-v(rfn)[first,last]
let id = (i(vip)[first,last]-i(vin)[first,last])/2
let vre = mean(vd*cos(omega*tt))
let vim = mean(vd*sin(omega*tt))
let ire = mean(id*cos(omega*tt))
let iim = mean(id*sin(omega*tt))
let cp_tune_ff = (ire*vim-iim*vre)/(vre*vre+vim*vim)/omega*1e15
let cmatch_ff = ctot_c-cp_tune_ff
let cnew = cmatch_ff*1e-15
set cnewv = "$&cnew"
alter cmatch = $cnewv
echo "cp_tune_ff = $&cp_tune_ff"
echo "cmatch_ff = $&cmatch_ff"

* 1350 cycles, three windows of 150 cycles at the end (vectors kept in const, which every
* plot sees)
setplot const
let period = 1/fin_c
let tend = 1350*period
tran 20p $&tend
rusage time

* FUNDAMENTALS PER WINDOW
linearize v(rfp) v(rfn) v(vout) i(vip) i(vin)
let omega = 2*pi*fin_c
let nwin = floor(150*period/20p)
let last = length(time)-1
let rp = vector(3)
let cp = vector(3)
let vo = vector(3)
let k = 0
while k < 3
  let first = last-(3-k)*nwin+1
  let final = first+nwin-1
  let tt = time[first,final]
  let vd = v(rfp)[first,final]-v(rfn)[first,final]
  let id = (i(vip)[first,final]-i(vin)[first,final])/2
  let vre = mean(vd*cos(omega*tt))
  let vim = mean(vd*sin(omega*tt))
  let ire = mean(id*cos(omega*tt))
  let iim = mean(id*sin(omega*tt))
  let vmag2 = vre*vre+vim*vim
  let rp[k] = vmag2/(ire*vre+iim*vim)/1000
  let cp[k] = (ire*vim-iim*vre)/vmag2/omega*1e15
  let vo[k] = mean(v(vout)[first,final])
  let k = k+1
end
let rp_kohm = rp[2]
let cp_ff = cp[2]
let vout_v = vo[2]
let rp_kohm_w1 = rp[0]
let rp_kohm_w2 = rp[1]
let cp_ff_w1 = cp[0]
let cp_ff_w2 = cp[1]
let vout_v_w1 = vo[0]
let vout_v_w2 = vo[1]

* Remaining error from the last two window changes, d2^2/(d1-d2).
let d1 = rp[1]-rp[0]
let d2 = rp[2]-rp[1]
let rp_tail_kohm = 0
if abs(d1-d2) > 1e-6
  let rp_tail_kohm = abs(d2*d2/(d1-d2))
end
let d1 = vo[1]-vo[0]
let d2 = vo[2]-vo[1]
let vout_tail_v = 0
if abs(d1-d2) > 1e-9
  let vout_tail_v = abs(d2*d2/(d1-d2))
end

echo "rp_kohm = $&rp_kohm"
echo "cp_ff = $&cp_ff"
echo "vout_v = $&vout_v"
echo "rp_kohm_w1 = $&rp_kohm_w1"
echo "rp_kohm_w2 = $&rp_kohm_w2"
echo "cp_ff_w1 = $&cp_ff_w1"
echo "cp_ff_w2 = $&cp_ff_w2"
echo "vout_v_w1 = $&vout_v_w1"
echo "vout_v_w2 = $&vout_v_w2"
echo "rp_tail_kohm = $&rp_tail_kohm"
echo "vout_tail_v = $&vout_tail_v"
.endc

.end
