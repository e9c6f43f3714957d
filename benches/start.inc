* PRECHARGE
* output at vstart, legs at half of it, switch gates near their clamped levels with RF
.ic v(vout)={vstart} v(rfp)={vstart/2} v(rfn)={vstart/2}
+ v(xdut.xrect.gp1)={vstart-0.27} v(xdut.xrect.gp2)={vstart-0.27}
+ v(xdut.xrect.gn1)=0.27 v(xdut.xrect.gn2)=0.27
