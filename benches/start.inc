* PRECHARGE
* output at vstart, legs at half of it, switch gates near their clamped levels with RF
.param gate_start = 0.27
.ic v(vout)={vstart} v(rfp)={vstart/2} v(rfn)={vstart/2}
+ v(xdut.gp1)={vstart-gate_start} v(xdut.gp2)={vstart-gate_start}
+ v(xdut.xrect.gn1)={gate_start} v(xdut.xrect.gn2)={gate_start}

* A failed operating point makes ngspice drop the .ic lines, so each deck writes its first
* point to start.raw and these values to start.txt, and the post script compares them.
.csparam start_vout = {vstart}
.csparam start_leg = {vstart/2}
.csparam start_gp = {vstart-gate_start}
.csparam start_gn = {gate_start}
