.subckt strapipe8 INP INN REFP REFN VCM IBIAS CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 VDDA VDDD VSS

xclk CLK p1 p1e p2 p2e p1s p2s VDDD VSS clockgen
xbias IBIAS vbp vbn vcmi VDDA VSS bias

* odd stages sample on p1, even stages on p2
xs1 INP INN r1p r1n REFP REFN VCM vcmi vbp vbn p1 p1e p2 p1s D0 D1 VDDA VDDD VSS stage_main
xs2 r1p r1n r2p r2n REFP REFN VCM vcmi vbp vbn p2 p2e p1 p2s D2 D3 VDDA VDDD VSS stage_main
xs3 r2p r2n r3p r3n REFP REFN VCM vcmi vbp vbn p1 p1e p2 p1s D4 D5 VDDA VDDD VSS stage_small
xs4 r3p r3n r4p r4n REFP REFN VCM vcmi vbp vbn p2 p2e p1 p2s D6 D7 VDDA VDDD VSS stage_small
xs5 r4p r4n r5p r5n REFP REFN VCM vcmi vbp vbn p1 p1e p2 p1s D8 D9 VDDA VDDD VSS stage_small
xs6 r5p r5n r6p r6n REFP REFN VCM vcmi vbp vbn p2 p2e p1 p2s D10 D11 VDDA VDDD VSS stage_small

* the flash decides at the end of stage 6 amplifying, like a seventh odd stage
xfl r6p r6n REFP REFN p1 D12 D13 D14 VDDD VSS flash

* estimated wire loads of the long nets
cwp1 p1 VSS 40f
cwp2 p2 VSS 40f
cwp1e p1e VSS 30f
cwp2e p2e VSS 30f
cwp1s p1s VSS 30f
cwp2s p2s VSS 30f
cwvcmi vcmi VSS 30f
cwvbp vbp VSS 30f
cwvbn vbn VSS 30f
cwrefp REFP VSS 50f
cwrefn REFN VSS 50f
cwvcm VCM VSS 50f
.ends
