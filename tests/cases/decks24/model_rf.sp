atten_sp: 50 ohm ports, Lin, atten, Lout, detector input at the termination node
.include "RUN/header.spice"
.include "RUN/cells.spice"

Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xlin p1 a_in coil l=200p
Xatten a_in a_out ser ref0 ref1 ref2 ref3 att0 att1 att2 att3 off 0 atten
Xlout a_out term coil l=360p
Vport2 term 0 dc 0 ac 1 portnum 2 z0 50

* detector on the termination node, biased as in the channel
Vdd vdd 0 1.08
Ven en 0 1.08
Idet vdd idet 1u
Xdet term outp outn idet en vdd 0 detector

* control lines
Vser ser 0 dc 1.08
Vref0 ref0 0 dc 1.08
Vref1 ref1 0 dc 1.08
Vref2 ref2 0 dc 1.08
Vref3 ref3 0 dc 1.08
Vatt0 att0 0 dc 0
Vatt1 att1 0 dc 0
Vatt2 att2 0 dc 0
Vatt3 att3 0 dc 0
Voff off 0 dc 0

* the termination alone
Vzterm zterm 0 dc 0 ac 1
Xzterm zterm 0 0 rppd w=8u l=1.27u b=0


.control
set num_threads=1
set wr_singlescale
option temp=85
alter vser dc = 1.08
alter vref0 dc = 1.08
alter vref1 dc = 1.08
alter vref2 dc = 1.08
alter vref3 dc = 1.08
alter vatt0 dc = 0
alter vatt1 dc = 0
alter vatt2 dc = 0
alter vatt3 dc = 0
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_0.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 0 done
alter vser dc = 1.08
alter vref0 dc = 0
alter vref1 dc = 1.08
alter vref2 dc = 1.08
alter vref3 dc = 1.08
alter vatt0 dc = 1.08
alter vatt1 dc = 0
alter vatt2 dc = 0
alter vatt3 dc = 0
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_1.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 1 done
alter vser dc = 1.08
alter vref0 dc = 1.08
alter vref1 dc = 0
alter vref2 dc = 1.08
alter vref3 dc = 1.08
alter vatt0 dc = 0
alter vatt1 dc = 1.08
alter vatt2 dc = 0
alter vatt3 dc = 0
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_2.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 2 done
alter vser dc = 1.08
alter vref0 dc = 0
alter vref1 dc = 0
alter vref2 dc = 1.08
alter vref3 dc = 1.08
alter vatt0 dc = 1.08
alter vatt1 dc = 1.08
alter vatt2 dc = 0
alter vatt3 dc = 0
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_3.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 3 done
alter vser dc = 1.08
alter vref0 dc = 1.08
alter vref1 dc = 1.08
alter vref2 dc = 0
alter vref3 dc = 1.08
alter vatt0 dc = 0
alter vatt1 dc = 0
alter vatt2 dc = 1.08
alter vatt3 dc = 0
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_4.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 4 done
alter vser dc = 1.08
alter vref0 dc = 0
alter vref1 dc = 1.08
alter vref2 dc = 0
alter vref3 dc = 1.08
alter vatt0 dc = 1.08
alter vatt1 dc = 0
alter vatt2 dc = 1.08
alter vatt3 dc = 0
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_5.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 5 done
alter vser dc = 1.08
alter vref0 dc = 1.08
alter vref1 dc = 0
alter vref2 dc = 0
alter vref3 dc = 1.08
alter vatt0 dc = 0
alter vatt1 dc = 1.08
alter vatt2 dc = 1.08
alter vatt3 dc = 0
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_6.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 6 done
alter vser dc = 1.08
alter vref0 dc = 0
alter vref1 dc = 0
alter vref2 dc = 0
alter vref3 dc = 1.08
alter vatt0 dc = 1.08
alter vatt1 dc = 1.08
alter vatt2 dc = 1.08
alter vatt3 dc = 0
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_7.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 7 done
alter vser dc = 1.08
alter vref0 dc = 1.08
alter vref1 dc = 1.08
alter vref2 dc = 1.08
alter vref3 dc = 0
alter vatt0 dc = 0
alter vatt1 dc = 0
alter vatt2 dc = 0
alter vatt3 dc = 1.08
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_8.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 8 done
alter vser dc = 1.08
alter vref0 dc = 0
alter vref1 dc = 1.08
alter vref2 dc = 1.08
alter vref3 dc = 0
alter vatt0 dc = 1.08
alter vatt1 dc = 0
alter vatt2 dc = 0
alter vatt3 dc = 1.08
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_9.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 9 done
alter vser dc = 1.08
alter vref0 dc = 1.08
alter vref1 dc = 0
alter vref2 dc = 1.08
alter vref3 dc = 0
alter vatt0 dc = 0
alter vatt1 dc = 1.08
alter vatt2 dc = 0
alter vatt3 dc = 1.08
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_10.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 10 done
alter vser dc = 1.08
alter vref0 dc = 0
alter vref1 dc = 0
alter vref2 dc = 1.08
alter vref3 dc = 0
alter vatt0 dc = 1.08
alter vatt1 dc = 1.08
alter vatt2 dc = 0
alter vatt3 dc = 1.08
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_11.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 11 done
alter vser dc = 1.08
alter vref0 dc = 1.08
alter vref1 dc = 1.08
alter vref2 dc = 0
alter vref3 dc = 0
alter vatt0 dc = 0
alter vatt1 dc = 0
alter vatt2 dc = 1.08
alter vatt3 dc = 1.08
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_12.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 12 done
alter vser dc = 1.08
alter vref0 dc = 0
alter vref1 dc = 1.08
alter vref2 dc = 0
alter vref3 dc = 0
alter vatt0 dc = 1.08
alter vatt1 dc = 0
alter vatt2 dc = 1.08
alter vatt3 dc = 1.08
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_13.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 13 done
alter vser dc = 1.08
alter vref0 dc = 1.08
alter vref1 dc = 0
alter vref2 dc = 0
alter vref3 dc = 0
alter vatt0 dc = 0
alter vatt1 dc = 1.08
alter vatt2 dc = 1.08
alter vatt3 dc = 1.08
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_14.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 14 done
alter vser dc = 1.08
alter vref0 dc = 0
alter vref1 dc = 0
alter vref2 dc = 0
alter vref3 dc = 0
alter vatt0 dc = 1.08
alter vatt1 dc = 1.08
alter vatt2 dc = 1.08
alter vatt3 dc = 1.08
alter voff dc = 0
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_15.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state 15 done
alter vser dc = 0
alter vref0 dc = 0
alter vref1 dc = 0
alter vref2 dc = 0
alter vref3 dc = 0
alter vatt0 dc = 1.08
alter vatt1 dc = 1.08
alter vatt2 dc = 1.08
alter vatt3 dc = 1.08
alter voff dc = 1.08
sp lin 5 2.2e+10 2.6e+10
wrdata sp_run_off.txt S_1_1 S_2_1 S_1_2 S_2_2
echo state off done
ac lin 5 2.2e+10 2.6e+10
let gate_transfer = mag(v(xdet.gp)/v(term))
let zterm_real = re(-v(zterm)/i(vzterm))
let zterm_imag = im(-v(zterm)/i(vzterm))
let gate_transfer_0 = gate_transfer[0]
echo "gate_transfer_0 = $&gate_transfer_0"
let zterm_real_0 = zterm_real[0]
echo "zterm_real_0 = $&zterm_real_0"
let zterm_imag_0 = zterm_imag[0]
echo "zterm_imag_0 = $&zterm_imag_0"
let gate_transfer_1 = gate_transfer[1]
echo "gate_transfer_1 = $&gate_transfer_1"
let zterm_real_1 = zterm_real[1]
echo "zterm_real_1 = $&zterm_real_1"
let zterm_imag_1 = zterm_imag[1]
echo "zterm_imag_1 = $&zterm_imag_1"
let gate_transfer_2 = gate_transfer[2]
echo "gate_transfer_2 = $&gate_transfer_2"
let zterm_real_2 = zterm_real[2]
echo "zterm_real_2 = $&zterm_real_2"
let zterm_imag_2 = zterm_imag[2]
echo "zterm_imag_2 = $&zterm_imag_2"
let gate_transfer_3 = gate_transfer[3]
echo "gate_transfer_3 = $&gate_transfer_3"
let zterm_real_3 = zterm_real[3]
echo "zterm_real_3 = $&zterm_real_3"
let zterm_imag_3 = zterm_imag[3]
echo "zterm_imag_3 = $&zterm_imag_3"
let gate_transfer_4 = gate_transfer[4]
echo "gate_transfer_4 = $&gate_transfer_4"
let zterm_real_4 = zterm_real[4]
echo "zterm_real_4 = $&zterm_real_4"
let zterm_imag_4 = zterm_imag[4]
echo "zterm_imag_4 = $&zterm_imag_4"
.endc
.end
