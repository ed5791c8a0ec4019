* bench conventions around korbal_pa: supplies, RF drive, load, code and logic inputs
.param period={1/2.44e9}
.param edge=40p
* RF starts after rf_delay and runs rf_cycles periods
.param rf_delay=0
.param rf_cycles=1e7
.param code=16
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
* a deck may move the code twice, to code_next at tcode and to code_last at tlast
.param code_next={code}
.param tcode=1
.param code_last={code_next}
.param tlast=2
.param next0={floor(code_next/1)-2*floor(code_next/2)}
.param next1={floor(code_next/2)-2*floor(code_next/4)}
.param next2={floor(code_next/4)-2*floor(code_next/8)}
.param next3={floor(code_next/8)-2*floor(code_next/16)}
.param next4={floor(code_next/16)-2*floor(code_next/32)}
.param last0={floor(code_last/1)-2*floor(code_last/2)}
.param last1={floor(code_last/2)-2*floor(code_last/4)}
.param last2={floor(code_last/4)-2*floor(code_last/8)}
.param last3={floor(code_last/8)-2*floor(code_last/16)}
.param last4={floor(code_last/16)-2*floor(code_last/32)}

* supplies through the bond wires
* vss is the down-bonded ground and stays ideal.
vpa pa_src 0 {vdd_pa}
lbond_pa pa_src pa_wire 1n
rbond_pa pa_wire vdd_pa 0.1
vcore core_src 0 {vdd}
lbond_core core_src core_wire 1n
rbond_core core_wire vdd 0.1

* RF drive, antiphase legs of 25 ohm, 0 dBm available
vrf_p rf_src_p 0 pulse(-0.25 0.25 {rf_delay} {edge} {edge} {period/2-edge} {period} {rf_cycles})
vrf_n rf_src_n 0 pulse(0.25 -0.25 {rf_delay} {edge} {edge} {period/2-edge} {period} {rf_cycles})
rrf_p rf_src_p rf_p 25
rrf_n rf_src_n rf_n 25

* loads
rload rf_out 0 50
* the logic's input and its wire on verdict
cverdict verdict 0 15f

* code bits, as a small standard cell would drive them
vb0 b0_src 0 pwl(0 {vdd*bit0} {tcode} {vdd*bit0} {tcode+100p} {vdd*next0} {tlast} {vdd*next0} {tlast+100p} {vdd*last0})
vb1 b1_src 0 pwl(0 {vdd*bit1} {tcode} {vdd*bit1} {tcode+100p} {vdd*next1} {tlast} {vdd*next1} {tlast+100p} {vdd*last1})
vb2 b2_src 0 pwl(0 {vdd*bit2} {tcode} {vdd*bit2} {tcode+100p} {vdd*next2} {tlast} {vdd*next2} {tlast+100p} {vdd*last2})
vb3 b3_src 0 pwl(0 {vdd*bit3} {tcode} {vdd*bit3} {tcode+100p} {vdd*next3} {tlast} {vdd*next3} {tlast+100p} {vdd*last3})
vb4 b4_src 0 pwl(0 {vdd*bit4} {tcode} {vdd*bit4} {tcode+100p} {vdd*next4} {tlast} {vdd*next4} {tlast+100p} {vdd*last4})
rb0 b0_src b0 2k
rb1 b1_src b1 2k
rb2 b2_src b2 2k
rb3 b3_src b3 2k
rb4 b4_src b4 2k
ren en_src en 2k
rsample sample_src sample 2k
rswap swap_src swap 2k
rclk clk_src cmp_clk 2k

xdut rf_p rf_n rf_out en b0 b1 b2 b3 b4 sample swap cmp_clk verdict vdd vdd_pa 0 korbal_pa
