* VECTOR MODULATOR
* vm_drive and vm_core as the element wires them. The half-LSB unit of every path shares on the line of
* its fixed capacitor, and all four groups of a path sample on one line.
.subckt vm vdd vss vcm w0 w1 w2 w3 wa0 wa1 wa2 wb0 wb1 wb2 sa sb m0 m1 m2 m3 bb0 bb90 bb180 bb270
+ z_ip z_in z_qp z_qn
XDRV vdd vss w0 w1 w2 w3 wa0 wa1 wa2 wb0 wb1 wb2 sa sb m0 m1 m2 m3 sap sab sbp sbb
+ ias iah1 iah2 iah3 iahf iarf iarb qbs qbh1 qbh2 qbh3 qbhf qbrf qbrb
+ ibs ibh1 ibh2 ibh3 ibhf ibrf ibrb qas qah1 qah2 qah3 qahf qarf qarb vm_drive
XVM vss vcm bb0 bb90 bb180 bb270 sap sab sbp sbb
+ ias ias ias ias iahf iah1 iah2 iah3 iahf iarf iarb qbs qbs qbs qbs qbhf qbh1 qbh2 qbh3 qbhf qbrf qbrb
+ ibs ibs ibs ibs ibhf ibh1 ibh2 ibh3 ibhf ibrf ibrb qas qas qas qas qahf qah1 qah2 qah3 qahf qarf qarb
+ z_ip z_in z_qp z_qn vm_core
.ends vm
