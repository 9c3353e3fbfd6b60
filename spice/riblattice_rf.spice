* riblattice_rf: rail filter and the three lattice cells in cascade; each cell's port lines add up
* to the interstage line between two cells

.include cell45.spice
.include cell90.spice
.include cell180.spice

.subckt riblattice_rf rf_in_p rf_in_n rf_out_p rf_out_n en_a0 en_a1 en_a2 en_b0 en_b1 en_b2 trim45_0 trim45_1
+ trim90_0 trim90_1 trim180_0 trim180_1 vdd vss

* driver rail
xfilter vdd vdd_drv vss rail_filter

* pin bias, so that each pin has a DC level when the neighbour floats
xrbip rf_in_p vss vss rppd w=0.5u l=40u m=1 b=0
xrbin rf_in_n vss vss rppd w=0.5u l=40u m=1 b=0
xrbop rf_out_p vss vss rppd w=0.5u l=40u m=1 b=0
xrbon rf_out_n vss vss rppd w=0.5u l=40u m=1 b=0

* cells
x45 rf_in_p rf_in_n b_p b_n en_a0 en_b0 trim45_0 trim45_1 vdd_drv vss cell45
x90 b_p b_n c_p c_n en_a1 en_b1 trim90_0 trim90_1 vdd_drv vss cell90
x180 c_p c_n rf_out_p rf_out_n en_a2 en_b2 trim180_0 trim180_1 vdd_drv vss cell180

.ends riblattice_rf
