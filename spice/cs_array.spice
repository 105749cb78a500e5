* ==============================================================================
* cs_array.spice  Cascoded switched current sources, 15 unary and 4 binary
* ==============================================================================

.subckt cs_array outp outn vb0 vb1 swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18 avss

* T0 is one 14/2.0 um unit (28 um2) per weight step, in two 7 um fingers as
* drawn. One 14 um finger would carry 13 to 22 % more current in the kit's
* model than the drawn device. The long unit gains output resistance and
* keeps the ratio of drain overlap to gate capacitance low, which sets how
* much of the tail swing couples into vb0. A wider T0 at the same length
* gives up more in ro0 and vb0 coupling than it gains in room (20 um: 1.4 to
* 1.7 dB less rejection at every corner, psrr_ac testbench).
* T1, T2 and T3 share one size, 1.6/0.3 um per unit. W/L = 5.3 lowers the
* switch VGS at ss_hot from 0.60 to 0.57 V and the cascode's vdss with it,
* which leaves 33 mV (T0) and 41 mV (T1) above vdss there, against 12 and
* 5 mV at W/L = 4. The ON switch keeps 19 mV above its vdss at ff_hot and the
* least unary Zout is 95 kohm there (zout testbench, schematic). At W/L = 6
* the cell-to-cell skew reached 5.4 ps at ss_cold (driver testbench, limit
* 5 ps), against 4.2 ps here.
* Switch L stays at 0.3 um, since a longer switch lowers its threshold and
* adds gate charge for the drivers.
* Every cell is its own set of instances so that each takes its own mismatch draw.

* ---------------------------------------------------------------- binary cell 0, 1 unit
XT0_0    ntail0   vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=1
XT1_0    vy0      vb1      ntail0   avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=1
XT2_0    outp     swp0     vy0      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=1
XT3_0    outn     swn0     vy0      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=1
* Gate-only dummies pad the switch gates up to the unary cell's load, so
* every driver sees the same load.
XDP_0    avss     swp0     avss     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=15
XDN_0    avss     swn0     avss     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=15

* ---------------------------------------------------------------- binary cell 1, 2 units
XT0_1    ntail1   vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=2
XT1_1    vy1      vb1      ntail1   avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=2
XT2_1    outp     swp1     vy1      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=2
XT3_1    outn     swn1     vy1      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=2
XDP_1    avss     swp1     avss     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=14
XDN_1    avss     swn1     avss     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=14

* ---------------------------------------------------------------- binary cell 2, 4 units
XT0_2    ntail2   vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=4
XT1_2    vy2      vb1      ntail2   avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=4
XT2_2    outp     swp2     vy2      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=4
XT3_2    outn     swn2     vy2      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=4
XDP_2    avss     swp2     avss     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=12
XDN_2    avss     swn2     avss     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=12

* ---------------------------------------------------------------- binary cell 3, 8 units
XT0_3    ntail3   vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=8
XT1_3    vy3      vb1      ntail3   avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=8
XT2_3    outp     swp3     vy3      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=8
XT3_3    outn     swn3     vy3      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=8
XDP_3    avss     swp3     avss     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=8
XDN_3    avss     swn3     avss     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=8

* ---------------------------------------------------------------- unary cell 1
XT0_4    ntail4   vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_4    vy4      vb1      ntail4   avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_4    outp     swp4     vy4      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_4    outn     swn4     vy4      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 2
XT0_5    ntail5   vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_5    vy5      vb1      ntail5   avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_5    outp     swp5     vy5      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_5    outn     swn5     vy5      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 3
XT0_6    ntail6   vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_6    vy6      vb1      ntail6   avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_6    outp     swp6     vy6      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_6    outn     swn6     vy6      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 4
XT0_7    ntail7   vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_7    vy7      vb1      ntail7   avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_7    outp     swp7     vy7      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_7    outn     swn7     vy7      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 5
XT0_8    ntail8   vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_8    vy8      vb1      ntail8   avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_8    outp     swp8     vy8      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_8    outn     swn8     vy8      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 6
XT0_9    ntail9   vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_9    vy9      vb1      ntail9   avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_9    outp     swp9     vy9      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_9    outn     swn9     vy9      avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 7
XT0_10   ntail10  vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_10   vy10     vb1      ntail10  avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_10   outp     swp10    vy10     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_10   outn     swn10    vy10     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 8
XT0_11   ntail11  vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_11   vy11     vb1      ntail11  avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_11   outp     swp11    vy11     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_11   outn     swn11    vy11     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 9
XT0_12   ntail12  vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_12   vy12     vb1      ntail12  avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_12   outp     swp12    vy12     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_12   outn     swn12    vy12     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 10
XT0_13   ntail13  vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_13   vy13     vb1      ntail13  avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_13   outp     swp13    vy13     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_13   outn     swn13    vy13     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 11
XT0_14   ntail14  vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_14   vy14     vb1      ntail14  avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_14   outp     swp14    vy14     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_14   outn     swn14    vy14     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 12
XT0_15   ntail15  vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_15   vy15     vb1      ntail15  avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_15   outp     swp15    vy15     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_15   outn     swn15    vy15     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 13
XT0_16   ntail16  vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_16   vy16     vb1      ntail16  avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_16   outp     swp16    vy16     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_16   outn     swn16    vy16     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 14
XT0_17   ntail17  vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_17   vy17     vb1      ntail17  avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_17   outp     swp17    vy17     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_17   outn     swn17    vy17     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

* ---------------------------------------------------------------- unary cell 15
XT0_18   ntail18  vb0      avss     avss  sg13_lv_nmos  w=14u    l=2.0u   ng=2  m=16
XT1_18   vy18     vb1      ntail18  avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT2_18   outp     swp18    vy18     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16
XT3_18   outn     swn18    vy18     avss  sg13_lv_nmos  w=1.6u   l=0.3u          m=16

.ends cs_array
