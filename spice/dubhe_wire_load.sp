* estimated wire loads of the undrawn array
* cell pitch taken as 1.6 um down a column and 2.6 um along a row, at 0.2 fF/um
* for Metal1 and Metal2 with both neighbours; plain capacitors, because these are
* wire parasitics, not kit components

* 26 um over the cells and 15 um into the column periphery
.subckt dubhe_bitline_load BL BLB VSS
cbl BL VSS 10f
cblb BLB VSS 10f
.ends dubhe_bitline_load

* 42 um across 16 columns
.subckt dubhe_wordline_load WL VSS
cwl WL VSS 10f
.ends dubhe_wordline_load
