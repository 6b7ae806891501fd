.subckt stage_main VINP VINN VOUTP VOUTN REFP REFN VCM VCMI VBP VBN PS PSE PA PSH DLO DHI VDDA VDDD VSS

* local phases
xbs PS s sb VDDD VSS phase_buffer
xbe PSE se seb VDDD VSS phase_buffer
xba PA a ab VDDD VSS phase_buffer
xbh PSH sh shb VDDD VSS phase_buffer

* residue amplifier and sub-converter, levels at +vref/4 and -vref/4
xcore VINP VINN VOUTP VOUTN REFP REFN VCM VCMI VBP VBN s sb se a ab sh shb selp selpb selm selmb sel0 sel0b hi_above_n lo_below_n VDDA VDDD VSS stage_core

* digits
xdec hi_above_n lo_below_n a ab selp selpb selm selmb sel0 sel0b DHI DLO VDDD VSS digit_decode
.ends
