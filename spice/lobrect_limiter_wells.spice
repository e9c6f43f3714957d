* ddnwpsub adds a fixed corner term of 5.6 fF per instance, fitted to the large isolation box, so
* mf = 1e-3 with ab and pb a thousand times the drawn values keeps the area and edge terms exact
.subckt lobrect_limiter_wells stack2 gate vss
* M2 well, drawn 18.32 x 3.10 um around its guard ring: 56.79 um2 and 42.84 um
xwell2 stack2 vss ddnwpsub mf=1e-3 ab=5.679e-08 pb=0.04284
* M3 well, drawn as M2
xwell3 gate vss ddnwpsub mf=1e-3 ab=5.679e-08 pb=0.04284
.ends lobrect_limiter_wells
