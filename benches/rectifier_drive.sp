rectifier drive: current into a held 1.0 V from a matched 900 MHz source

.param pav_uw=20.8
.param rs_kohm=40.7
.param cp_ff=8.5
.param ctot_ff=27
.param fin=900e6
.param vsrc={sqrt(8*rs_kohm*1e3*pav_uw*1e-6)}
.param ltank={1/((2*3.14159265358979*fin)**2*ctot_ff*1e-15)}
.csparam pav_c={pav_uw}
.csparam ctot_c={ctot_ff}
.csparam fin_c={fin}

* SOURCE
* Floating Thevenin source split over both legs. The tank stands in for the rest of the
* L-match: cmatch brings the shunt capacitance to the match's total and ltank resonates it,
* so the source is matched at 900 MHz and the harmonics see a capacitive short, as behind
* the real coils and bank. Without cmatch the legs clip hard and Rp reads about 15% high.
* cp_ff is only the first guess: the control section measures the cell's own Cp and sets
* cmatch from it, as the bank's trim does in the macro, so that the source stays matched
* whatever the cell's Cp (the schematic's and an extraction's differ by several fF).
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

* RECTIFIER
* gp1 and gp2 are ports so that the floating wells of DP1 and DP2 hang on them beside the
* rectifier, with those of DF3 and DF4 on the legs.
.include spice/lobrect_rectifier_wells.spice
xdut rfp rfn vout 0 gp1 gp2 lobrect_rectifier
xwells rfp rfn gp1 gp2 0 lobrect_rectifier_wells
vhold vout 0 1.0

.ic v(rfp)=0.5 v(rfn)=0.5 v(gp1)=0.72 v(gp2)=0.72 v(xdut.gn1)=0.27 v(xdut.gn2)=0.27
.save v(rfp) v(rfn) v(gp1) v(gp2) v(xdut.gn1) v(xdut.gn2) i(vhold) i(vip) i(vin)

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

* 900 cycles, three windows of 150 cycles at the end (vectors kept in const, which every
* plot sees)
setplot const
let period = 1/fin_c
let tw = 150*period
let tend = 900*period
tran 20p $&tend
rusage time

* CURRENT AND EFFICIENCY PER WINDOW
let t1 = tend-3*tw
let t2 = tend-2*tw
let t3 = tend-tw
meas tran i_w1 avg i(vhold) from=$&t1 to=$&t2
meas tran i_w2 avg i(vhold) from=$&t2 to=$&t3
meas tran i_w3 avg i(vhold) from=$&t3 to=$&tend
let pav = pav_c*1e-6
let iout_ua = i_w3*1e6
let iout_ua_w1 = i_w1*1e6
let iout_ua_w2 = i_w2*1e6
let eff_pct = 1.0*i_w3/pav*100
let eff_pct_w1 = 1.0*i_w1/pav*100
let eff_pct_w2 = 1.0*i_w2/pav*100

* Remaining error from the last two window changes, d2^2/(d1-d2).
let d1 = eff_pct_w2-eff_pct_w1
let d2 = eff_pct-eff_pct_w2
let eff_tail_pct = 0
if abs(d1-d2) > 1e-6
  let eff_tail_pct = abs(d2*d2/(d1-d2))
end

* GATE DRIVE
* Taken from the lower terminal of each NMOS and the higher terminal of each PMOS.
let low1 = (v(rfp)-abs(v(rfp)))/2
let low2 = (v(rfn)-abs(v(rfn)))/2
let high1 = (v(rfp)+1.0+abs(v(rfp)-1.0))/2
let high2 = (v(rfn)+1.0+abs(v(rfn)-1.0))/2
let drvp1 = high1-v(gp1)
let drvp2 = high2-v(gp2)
let drvn1 = v(xdut.gn1)-low1
let drvn2 = v(xdut.gn2)-low2
meas tran drive_p1 max drvp1 from=$&t3 to=$&tend
meas tran drive_p2 max drvp2 from=$&t3 to=$&tend
meas tran drive_n1 max drvn1 from=$&t3 to=$&tend
meas tran drive_n2 max drvn2 from=$&t3 to=$&tend
let drive_p_v = (drive_p1+drive_p2-abs(drive_p1-drive_p2))/2
let drive_n_v = (drive_n1+drive_n2-abs(drive_n1-drive_n2))/2

* LV DEVICE STRESS
* Every lv terminal sits on rfp, rfn, a gate node, vout or vss, and each bulk on one of its
* own terminals, so the worst |Vgs|, |Vgd| and |Vds| are the worst of these node pairs.
* Element-wise maximum of a and b is (a+b+|a-b|)/2.
* Vgs: MN and MBN to vss, MP and MBP to vout, DF1 and DF2 leg to vout, DF3 and DF4 leg to vss
let vgs = abs(v(xdut.gn1))
let x = abs(v(xdut.gn2))
let vgs = (vgs+x+abs(vgs-x))/2
let x = abs(v(gp1)-1.0)
let vgs = (vgs+x+abs(vgs-x))/2
let x = abs(v(gp2)-1.0)
let vgs = (vgs+x+abs(vgs-x))/2
let x = abs(v(rfp)-1.0)
let vgs = (vgs+x+abs(vgs-x))/2
let x = abs(v(rfn)-1.0)
let vgs = (vgs+x+abs(vgs-x))/2
let x = abs(v(rfp))
let vgs = (vgs+x+abs(vgs-x))/2
let x = abs(v(rfn))
let vgs = (vgs+x+abs(vgs-x))/2
* Vgd: switch gate to its leg, bias device gate (own leg) to its gate node
let vgd = abs(v(xdut.gn1)-v(rfp))
let x = abs(v(xdut.gn2)-v(rfn))
let vgd = (vgd+x+abs(vgd-x))/2
let x = abs(v(gp1)-v(rfp))
let vgd = (vgd+x+abs(vgd-x))/2
let x = abs(v(gp2)-v(rfn))
let vgd = (vgd+x+abs(vgd-x))/2
* Vds: switches and diodes from a leg to a rail, bias devices from a gate node to its rail
let vds = abs(v(rfp))
let x = abs(v(rfn))
let vds = (vds+x+abs(vds-x))/2
let x = abs(v(rfp)-1.0)
let vds = (vds+x+abs(vds-x))/2
let x = abs(v(rfn)-1.0)
let vds = (vds+x+abs(vds-x))/2
let x = abs(v(xdut.gn1))
let vds = (vds+x+abs(vds-x))/2
let x = abs(v(xdut.gn2))
let vds = (vds+x+abs(vds-x))/2
let x = abs(v(gp1)-1.0)
let vds = (vds+x+abs(vds-x))/2
let x = abs(v(gp2)-1.0)
let vds = (vds+x+abs(vds-x))/2
meas tran vgs_max_v max vgs from=$&t3 to=$&tend
meas tran vgd_max_v max vgd from=$&t3 to=$&tend
meas tran vds_max_v max vds from=$&t3 to=$&tend

echo "iout_ua = $&iout_ua"
echo "iout_ua_w1 = $&iout_ua_w1"
echo "iout_ua_w2 = $&iout_ua_w2"
echo "eff_pct = $&eff_pct"
echo "eff_pct_w1 = $&eff_pct_w1"
echo "eff_pct_w2 = $&eff_pct_w2"
echo "eff_tail_pct = $&eff_tail_pct"
echo "drive_p_v = $&drive_p_v"
echo "drive_n_v = $&drive_n_v"
echo "vgs_max_v = $&vgs_max_v"
echo "vgd_max_v = $&vgd_max_v"
echo "vds_max_v = $&vds_max_v"

* INPUT POWER AND ADMITTANCE, LAST WINDOW
linearize v(rfp) v(rfn) i(vip) i(vin)
let omega = 2*pi*fin_c
let nwin = floor(tw/20p)
let last = length(time)-1
let first = last-nwin+1
let tt = time[first,last]
let vd = v(rfp)[first,last]-v(rfn)[first,last]
let id = (i(vip)[first,last]-i(vin)[first,last])/2
let pin_uw = mean(v(rfp)[first,last]*i(vip)[first,last]+v(rfn)[first,last]*i(vin)[first,last])*1e6
let vre = mean(vd*cos(omega*tt))
let vim = mean(vd*sin(omega*tt))
let ire = mean(id*cos(omega*tt))
let iim = mean(id*sin(omega*tt))
let vmag2 = vre*vre+vim*vim
let rp_kohm = vmag2/(ire*vre+iim*vim)/1000
let cp_ff = (ire*vim-iim*vre)/vmag2/omega*1e15

echo "pin_uw = $&pin_uw"
echo "rp_kohm = $&rp_kohm"
echo "cp_ff = $&cp_ff"
.endc

.end
