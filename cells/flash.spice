.subckt flash VINP VINN REFP REFN PS D0 D1 D2 VDDD VSS

xbs PS s sb VDDD VSS phase_buffer

* levels at -vref/2, 0 and +vref/2
xlow VINP VINN REFN REFP sb low_above_n low_below_n VDDD VSS comparator_half
xmid VINP VINN sb mid_above_n mid_below_n VDDD VSS comparator_zero
xhigh VINP VINN REFP REFN sb high_above_n high_below_n VDDD VSS comparator_half
xdec low_above_n mid_above_n high_above_n D0 D1 D2 VDDD VSS flash_decode
.ends
