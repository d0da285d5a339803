* sol_cosim smoke test through d_cosim
* Run from the project root after make cosim.

.model to_logic adc_bridge in_low=0.7 in_high=1.1 rise_delay=200p fall_delay=200p
.model to_level dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=200p t_fall=200p
.model ctrl d_cosim simulation="build/cosim/sol_cosim.so"

* STIMULUS
vdd vdd 0 1.8
vclk clk 0 pulse(0 1.8 50n 200p 200p 49.8n 100n)
* RST_N starts high and falls at 5 ns. The compiled logic starts at all zeros
* and applies its asynchronous reset only on a falling edge of rst_n.
vrst rst_n 0 pwl(0 1.8 5n 1.8 5.2n 0 220n 0 220.2n 1.8)
ven en 0 pwl(0 0 120n 0 120.2n 1.8)

* INPUT BRIDGE
* Position p of each list is din[72-p]: clk, rst_n, en, trim_load (high),
* dec (low), code 0xa5 from code[7], then trim_in from trim_in[59] with
* MSB i loaded with code i.
ain [
+ clk rst_n en vdd 0 vdd 0 vdd 0 0 vdd 0
+ vdd vdd vdd vdd 0 vdd vdd 0 vdd vdd vdd 0
+ 0 vdd 0 vdd vdd vdd 0 vdd 0 vdd 0 0
+ vdd vdd 0 0 0 0 vdd vdd vdd 0 vdd vdd
+ 0 0 vdd 0 vdd 0 vdd 0 0 0 0 vdd
+ vdd 0 0 vdd 0 0 0 0 vdd 0 0 0
+ 0
+ ] [
+ din72 din71 din70 din69 din68 din67 din66 din65 din64 din63 din62 din61
+ din60 din59 din58 din57 din56 din55 din54 din53 din52 din51 din50 din49
+ din48 din47 din46 din45 din44 din43 din42 din41 din40 din39 din38 din37
+ din36 din35 din34 din33 din32 din31 din30 din29 din28 din27 din26 din25
+ din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14 din13
+ din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1
+ din0
+ ] to_logic

* LOGIC
* Position p of the output list is dout[113-p]: therm[14] first, done last.
actrl [
+ din72 din71 din70 din69 din68 din67 din66 din65 din64 din63 din62 din61
+ din60 din59 din58 din57 din56 din55 din54 din53 din52 din51 din50 din49
+ din48 din47 din46 din45 din44 din43 din42 din41 din40 din39 din38 din37
+ din36 din35 din34 din33 din32 din31 din30 din29 din28 din27 din26 din25
+ din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14 din13
+ din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1
+ din0
+ ] [
+ dout113 dout112 dout111 dout110 dout109 dout108 dout107 dout106 dout105 dout104 dout103 dout102
+ dout101 dout100 dout99 dout98 dout97 dout96 dout95 dout94 dout93 dout92 dout91 dout90
+ dout89 dout88 dout87 dout86 dout85 dout84 dout83 dout82 dout81 dout80 dout79 dout78
+ dout77 dout76 dout75 dout74 dout73 dout72 dout71 dout70 dout69 dout68 dout67 dout66
+ dout65 dout64 dout63 dout62 dout61 dout60 dout59 dout58 dout57 dout56 dout55 dout54
+ dout53 dout52 dout51 dout50 dout49 dout48 dout47 dout46 dout45 dout44 dout43 dout42
+ dout41 dout40 dout39 dout38 dout37 dout36 dout35 dout34 dout33 dout32 dout31 dout30
+ dout29 dout28 dout27 dout26 dout25 dout24 dout23 dout22 dout21 dout20 dout19 dout18
+ dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6
+ dout5 dout4 dout3 dout2 dout1 dout0
+ ] ctrl

* OUTPUT BRIDGE
* done is dout[0], trim[20] is dout[55] (MSB 5, bit 0), therm[9] is dout[108].
aout [dout0 dout55 dout108 dout2] [done trim20 therm9 en_a] to_level

.control
set num_threads=1
save done trim20 therm9 en_a
tran 1n 3u
meas tran done_rise when v(done)=0.9 rise=1
meas tran trim_bit find v(trim20) at=2.9u
meas tran therm_bit find v(therm9) at=2.9u
meas tran done find v(done) at=2.9u
print done trim_bit therm_bit done_rise
.endc

.end
