STRAPIPE8 correction logic through d_cosim, smoke test

.param vddd=1.8

* clock, stage 1 samples on the falling edges at 100 ns, 200 ns, ...
vclk clk_src 0 pulse(0 {vddd} 49.75n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50

* reset released before the first sample and asserted again once sample 10 is out
vrst rst_src 0 pwl(0 0 20n 0 20.5n {vddd} 1505n {vddd} 1505.5n 0)
rrst rst_src rst_n 50

* raw digits, each asserted only inside its hold window and falling 1.3 ns after the capturing edge.
* Sample n starts at t0 = 100n ns. Sample 1 is all zeros, sample 2 has every stage at 2 and the flash
* at 3, and later samples have stage k at (n + 2k) mod 3 and the flash at n mod 4.
vd0 d0_src 0 pwl(0n 0 203n 0 203.5n {vddd} 251.05n {vddd} 251.55n 0 303n 0 303.5n {vddd} 351.05n {vddd}
+ 351.55n 0 503n 0 503.5n {vddd} 551.05n {vddd} 551.55n 0 603n 0 603.5n {vddd} 651.05n {vddd}
+ 651.55n 0 803n 0 803.5n {vddd} 851.05n {vddd} 851.55n 0 903n 0 903.5n {vddd} 951.05n {vddd}
+ 951.55n 0)
rd0 d0_src d0 50
vd1 d1_src 0 pwl(0n 0 203n 0 203.5n {vddd} 251.05n {vddd} 251.55n 0 303n 0 303.5n {vddd} 351.05n {vddd}
+ 351.55n 0 603n 0 603.5n {vddd} 651.05n {vddd} 651.55n 0 903n 0 903.5n {vddd} 951.05n {vddd}
+ 951.55n 0)
rd1 d1_src d1 50
vd2 d2_src 0 pwl(0n 0 253n 0 253.5n {vddd} 301.05n {vddd} 301.55n 0 353n 0 353.5n {vddd} 401.05n {vddd}
+ 401.55n 0 453n 0 453.5n {vddd} 501.05n {vddd} 501.55n 0 653n 0 653.5n {vddd} 701.05n {vddd}
+ 701.55n 0 753n 0 753.5n {vddd} 801.05n {vddd} 801.55n 0 953n 0 953.5n {vddd} 1001.05n {vddd}
+ 1001.55n 0 1053n 0 1053.5n {vddd} 1101.05n {vddd} 1101.55n 0)
rd2 d2_src d2 50
vd3 d3_src 0 pwl(0n 0 253n 0 253.5n {vddd} 301.05n {vddd} 301.55n 0 453n 0 453.5n {vddd} 501.05n {vddd}
+ 501.55n 0 753n 0 753.5n {vddd} 801.05n {vddd} 801.55n 0 1053n 0 1053.5n {vddd} 1101.05n {vddd}
+ 1101.55n 0)
rd3 d3_src d3 50
vd4 d4_src 0 pwl(0n 0 303n 0 303.5n {vddd} 351.05n {vddd} 351.55n 0 503n 0 503.5n {vddd} 551.05n {vddd}
+ 551.55n 0 603n 0 603.5n {vddd} 651.05n {vddd} 651.55n 0 803n 0 803.5n {vddd} 851.05n {vddd}
+ 851.55n 0 903n 0 903.5n {vddd} 951.05n {vddd} 951.55n 0 1103n 0 1103.5n {vddd} 1151.05n {vddd}
+ 1151.55n 0)
rd4 d4_src d4 50
vd5 d5_src 0 pwl(0n 0 303n 0 303.5n {vddd} 351.05n {vddd} 351.55n 0 603n 0 603.5n {vddd} 651.05n {vddd}
+ 651.55n 0 903n 0 903.5n {vddd} 951.05n {vddd} 951.55n 0)
rd5 d5_src d5 50
vd6 d6_src 0 pwl(0n 0 353n 0 353.5n {vddd} 401.05n {vddd} 401.55n 0 453n 0 453.5n {vddd} 501.05n {vddd}
+ 501.55n 0 653n 0 653.5n {vddd} 701.05n {vddd} 701.55n 0 753n 0 753.5n {vddd} 801.05n {vddd}
+ 801.55n 0 953n 0 953.5n {vddd} 1001.05n {vddd} 1001.55n 0 1053n 0 1053.5n {vddd} 1101.05n {vddd}
+ 1101.55n 0)
rd6 d6_src d6 50
vd7 d7_src 0 pwl(0n 0 353n 0 353.5n {vddd} 401.05n {vddd} 401.55n 0 453n 0 453.5n {vddd} 501.05n {vddd}
+ 501.55n 0 753n 0 753.5n {vddd} 801.05n {vddd} 801.55n 0 1053n 0 1053.5n {vddd} 1101.05n {vddd}
+ 1101.55n 0)
rd7 d7_src d7 50
vd8 d8_src 0 pwl(0n 0 403n 0 403.5n {vddd} 451.05n {vddd} 451.55n 0 503n 0 503.5n {vddd} 551.05n {vddd}
+ 551.55n 0 603n 0 603.5n {vddd} 651.05n {vddd} 651.55n 0 803n 0 803.5n {vddd} 851.05n {vddd}
+ 851.55n 0 903n 0 903.5n {vddd} 951.05n {vddd} 951.55n 0 1103n 0 1103.5n {vddd} 1151.05n {vddd}
+ 1151.55n 0 1203n 0 1203.5n {vddd} 1251.05n {vddd} 1251.55n 0)
rd8 d8_src d8 50
vd9 d9_src 0 pwl(0n 0 403n 0 403.5n {vddd} 451.05n {vddd} 451.55n 0 603n 0 603.5n {vddd} 651.05n {vddd}
+ 651.55n 0 903n 0 903.5n {vddd} 951.05n {vddd} 951.55n 0 1203n 0 1203.5n {vddd} 1251.05n {vddd}
+ 1251.55n 0)
rd9 d9_src d9 50
vd10 d10_src 0 pwl(0n 0 453n 0 453.5n {vddd} 501.05n {vddd} 501.55n 0 653n 0 653.5n {vddd} 701.05n {vddd}
+ 701.55n 0 753n 0 753.5n {vddd} 801.05n {vddd} 801.55n 0 953n 0 953.5n {vddd} 1001.05n {vddd}
+ 1001.55n 0 1053n 0 1053.5n {vddd} 1101.05n {vddd} 1101.55n 0 1253n 0 1253.5n {vddd} 1301.05n {vddd}
+ 1301.55n 0)
rd10 d10_src d10 50
vd11 d11_src 0 pwl(0n 0 453n 0 453.5n {vddd} 501.05n {vddd} 501.55n 0 753n 0 753.5n {vddd} 801.05n {vddd}
+ 801.55n 0 1053n 0 1053.5n {vddd} 1101.05n {vddd} 1101.55n 0)
rd11 d11_src d11 50
vd12 d12_src 0 pwl(0n 0 503n 0 503.5n {vddd} 551.05n {vddd} 551.55n 0 603n 0 603.5n {vddd} 651.05n {vddd}
+ 651.55n 0 803n 0 803.5n {vddd} 851.05n {vddd} 851.55n 0 903n 0 903.5n {vddd} 951.05n {vddd}
+ 951.55n 0 1003n 0 1003.5n {vddd} 1051.05n {vddd} 1051.55n 0 1203n 0 1203.5n {vddd} 1251.05n {vddd}
+ 1251.55n 0 1303n 0 1303.5n {vddd} 1351.05n {vddd} 1351.55n 0)
rd12 d12_src d12 50
vd13 d13_src 0 pwl(0n 0 503n 0 503.5n {vddd} 551.05n {vddd} 551.55n 0 603n 0 603.5n {vddd} 651.05n {vddd}
+ 651.55n 0 903n 0 903.5n {vddd} 951.05n {vddd} 951.55n 0 1003n 0 1003.5n {vddd} 1051.05n {vddd}
+ 1051.55n 0 1303n 0 1303.5n {vddd} 1351.05n {vddd} 1351.55n 0)
rd13 d13_src d13 50
vd14 d14_src 0 pwl(0n 0 503n 0 503.5n {vddd} 551.05n {vddd} 551.55n 0 603n 0 603.5n {vddd} 651.05n {vddd}
+ 651.55n 0 1003n 0 1003.5n {vddd} 1051.05n {vddd} 1051.55n 0)
rd14 d14_src d14 50

* logic inputs, with the same bridge delay on clock and digits so that their order holds
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
aclk [clk rst_n] [clk_d rst_n_d] logic_in
adigits [d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] logic_in

* correction logic, element 0 of each port list is the msb of the wrapper vector
.model correction_logic d_cosim simulation="build/cosim/correction_cosim.so"
acorrection [rst_n_d clk_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] correction_logic

* analog view of DOUT
.model logic_out dac_bridge out_low=0 out_high={vddd}
adout [dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] logic_out
bcode code 0 v = (v(dout0) + 2*v(dout1) + 4*v(dout2) + 8*v(dout3) + 16*v(dout4)
+ + 32*v(dout5) + 64*v(dout6) + 128*v(dout7)) / {vddd}

.options noinit
.save v(code)

.control
set num_threads=1
tran 0.1n 1550n

* codes of samples 0 to 10, read 25 ns after DOUT registers at t0 + 450 ns
compose expected values 0 0 255 183 90 109 182 93 108 181 92
let wrong = 0
let checked = 0
let sample = 0
while sample < length(expected)
  let at = 475e-9 + 100e-9 * sample
  let got = -1
  meas tran got find v(code) at=$&at
  let want = expected[sample]
  echo "code_$&sample = $&got (expected $&want)"
  if abs(got - want) > 0.25
    let wrong = wrong + 1
  end
  let checked = checked + 1
  let sample = sample + 1
end

* asynchronous reset clears DOUT before the next clock edge
let after_reset = -1
meas tran after_reset find v(code) at=1540n
echo "code_after_reset = $&after_reset (expected 0)"
if abs(after_reset) > 0.25
  let wrong = wrong + 1
end

* a loop cut short by an error must not pass
if checked < 11
  let wrong = wrong + 1
end
echo "wrong_codes = $&wrong"
if wrong > 0
  quit 1
end
quit 0
.endc

.end
