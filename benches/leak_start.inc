* TWO STARTS
* gates at their rails in one copy and at mid-supply in the other; the legs start at VOUT/2
.ic v(rfp_r)=0.5 v(rfn_r)=0.5 v(xrails.gp1)=1.0 v(xrails.gp2)=1.0
+ v(xrails.xrect.gn1)=0 v(xrails.xrect.gn2)=0
.ic v(rfp_m)=0.5 v(rfn_m)=0.5 v(xmid.gp1)=0.5 v(xmid.gp2)=0.5
+ v(xmid.xrect.gn1)=0.5 v(xmid.xrect.gn2)=0.5
