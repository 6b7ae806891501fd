.subckt stage_main VINP VINN VOUTP VOUTN REFP REFN VCM VCMI VBP VBN PS PSE PA PSH DLO DHI VDDA VDDD VSS

* local phases
xbs PS s sb VDDD VSS phase_buffer
xbe PSE se seb VDDD VSS phase_buffer
xba PA a ab VDDD VSS phase_buffer
xbh PSH sh shb VDDD VSS phase_buffer

* residue amplifier
xmdac VINP VINN VOUTP VOUTN xp xn REFP REFN VCM VCMI s sb se a ab selp selpb selm selmb sel0 sel0b VDDA VSS mdac_main
xota xn xp VOUTP VOUTN VCM VBP VBN s sb a ab sh shb VDDA VSS ota_main

* sub-converter, levels at +vref/4 and -vref/4
xhi VINP VINN REFP REFN sb hi_above_n hi_below_n VDDD VSS comparator_quarter
xlo VINP VINN REFN REFP sb lo_above_n lo_below_n VDDD VSS comparator_quarter
xdec hi_above_n lo_below_n a ab selp selpb selm selmb sel0 sel0b DHI DLO VDDD VSS digit_decode
.ends
