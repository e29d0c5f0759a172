* Comparator: two preamplifiers with output offset storage, StrongARM latch, SR latch

.subckt comparator vdd vss inp inn clk comp_en sample vcm vbn vbp dec
xpre1 vdd vss inp inn p1p p1n vbn vbp preamp1
xstore vdd vss p1p p1n xp xn vcm sample offset_store
xpre2 vdd vss xp xn p2p p2n vbn preamp2
xclock vdd vss clk comp_en lclk latch_clock
xlatch vdd vss p2p p2n lclk sap san strongarm
xsr vdd vss sap san dec sr_latch
.ends
