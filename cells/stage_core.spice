.subckt stage_core VINP VINN VOUTP VOUTN REFP REFN VCM VCMI VBP VBN S SB SE A AB SH SHB SELP SELPB SELM SELMB SEL0 SEL0B HI_ABOVE_N LO_BELOW_N VDDA VDDD VSS

* residue amplifier
xmdac VINP VINN VOUTP VOUTN xp xn REFP REFN VCM VCMI S SB SE A AB SELP SELPB SELM SELMB SEL0 SEL0B VDDA VSS mdac_main
xota xn xp VOUTP VOUTN VCM VBP VBN S SB A AB SH SHB VDDA VSS ota_main

* sub-converter, levels at +vref/4 and -vref/4
xhi VINP VINN REFP REFN SB HI_ABOVE_N hi_below_n VDDD VSS comparator_quarter
xlo VINP VINN REFN REFP SB lo_above_n LO_BELOW_N VDDD VSS comparator_quarter
.ends
