.subckt ring vreg vss bn0 bn1 bn2 bn3 bn4 vlat start p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15

* CELLS
* Cell K takes its main inputs from cell K-1 and its secondary inputs from cell K-2. The wrap-around crosses both paths.
Xcell0 p15 p7 p14 p6 p0 p8 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell1 p0 p8 p15 p7 p1 p9 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell2 p1 p9 p0 p8 p2 p10 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell3 p2 p10 p1 p9 p3 p11 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell4 p3 p11 p2 p10 p4 p12 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell5 p4 p12 p3 p11 p5 p13 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell6 p5 p13 p4 p12 p6 p14 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell
Xcell7 p6 p14 p5 p13 p7 p15 bn0 bn1 bn2 bn3 bn4 vlat start vreg vss ring_cell

.ends ring
