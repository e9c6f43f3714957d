* Floating n-well junctions of lobrect_rectifier, to hang beside it at the level above:
*   xwells rfp rfn gp1 gp2 vss lobrect_rectifier_wells
* PSP models no well-to-substrate junction and Magic's IHP extraction gives none either, so each
* well that floats on a signal node is the kit's n-well-to-substrate diode ddnwpsub (pins NWell bn)
* sized from the drawn well: ab in m2, pb in m. Zero-bias values: 0.0701 fF/um2 (cj) and
* 0.471 fF/um (cjsw at xd = 0).
* ddnwpsub also adds a fixed corner term of 5.6 fF (doutcapcorner, pj = 14.4 for each instance),
* fitted to the large isolation box and larger than any of these wells. mf = 1e-3 with ab and pb
* a thousand times the drawn values keeps the area and edge terms (and the leakage) exact and
* leaves 0.006 fF of corner.
* Drawn sizes (the NWell rectangles of build/layout/lobrect_rectifier.gds, as
* layout/lobrect_rectifier.tcl draws them, each with its one tap inside):

.subckt lobrect_rectifier_wells rfp rfn gp1 gp2 vss
* DF3 well on rfp: 2.05 x 0.92 um, 1.886 um2 and 5.94 um, 2.93 fF at 0 V
xwdf3 rfp vss ddnwpsub mf=1e-3 ab=1.886e-09 pb=0.00594
* DF4 well on rfn: as DF3, mirrored
xwdf4 rfn vss ddnwpsub mf=1e-3 ab=1.886e-09 pb=0.00594
* DP1 well on gp1: 3.00 x 1.60 um, 4.800 um2 and 9.20 um, 4.67 fF at 0 V
xwdp1 gp1 vss ddnwpsub mf=1e-3 ab=4.8e-09 pb=0.0092
* DP2 well on gp2: as DP1, mirrored
xwdp2 gp2 vss ddnwpsub mf=1e-3 ab=4.8e-09 pb=0.0092
.ends lobrect_rectifier_wells
