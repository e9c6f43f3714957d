.subckt lobrect_limiter_wells stack2 gate vss
* M2 well, drawn 18.32 x 3.10 um around its guard ring
xwell2 stack2 vss ddnwpsub l=18.32u w=3.10u
* M3 well, drawn as M2
xwell3 gate vss ddnwpsub l=18.32u w=3.10u
.ends lobrect_limiter_wells
