* tune_dac: 10-bit rppd DAC, four thermometer-coded top bits over a 6-bit R-2R ladder, 30 MHz output pole
.subckt tune_dac tune9 tune8 tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 vtune vdd vss

* Every path from a tune input to its leg switch is four gates deep, so the segment and binary
* legs move together at a carry and the glitch stays small.

* top-bit inputs
xin9_n bar9 tune9 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice minimum, drives three predecoder gates
xin9_p bar9 tune9 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; twice the NMOS for equal edges
xin8_n bar8 tune8 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice minimum, drives three predecoder gates
xin8_p bar8 tune8 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; twice the NMOS for equal edges
xin7_n bar7 tune7 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice minimum, drives three predecoder gates
xin7_p bar7 tune7 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; twice the NMOS for equal edges
xin6_n bar6 tune6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice minimum, drives three predecoder gates
xin6_p bar6 tune6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; twice the NMOS for equal edges

* predecoder, high pair h = tune9..8, low pair l = tune7..6
xh1_na h1 bar9 h1_stack vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; h >= 1, three times minimum for eight AOI inputs, stacked pair at twice the inverter NMOS
xh1_nb h1_stack bar8 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; stacked pair
xh1_pa h1 bar9 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; inverter PMOS
xh1_pb h1 bar8 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; inverter PMOS
xh2_n h2 bar9 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; h >= 2, three times minimum for eight AOI inputs
xh2_p h2 bar9 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; twice the NMOS for equal edges
xh3_na h3 bar9 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; h = 3, three times minimum for eight AOI inputs, inverter NMOS
xh3_nb h3 bar8 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; inverter NMOS
xh3_pa h3 bar9 h3_stack vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; stacked pair at twice the inverter PMOS
xh3_pb h3_stack bar8 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; stacked pair
xl1_na l1 bar7 l1_stack vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; l >= 1, sized as the h gates for equal delay, stacked pair at twice the inverter NMOS
xl1_nb l1_stack bar6 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; stacked pair
xl1_pa l1 bar7 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; inverter PMOS
xl1_pb l1 bar6 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; inverter PMOS
xl2_n l2 bar7 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; l >= 2, sized as the h gates for equal delay
xl2_p l2 bar7 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; twice the NMOS for equal edges
xl3_na l3 bar7 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; l = 3, sized as the h gates for equal delay, inverter NMOS
xl3_nb l3 bar6 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; inverter NMOS
xl3_pa l3 bar7 l3_stack vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; stacked pair at twice the inverter PMOS
xl3_pb l3_stack bar6 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; stacked pair

* thermometer decoder, segbar = not (h(jh + 1) or (h(jh) and l(jl))) for segment s = 4 jh + jl
* Unused inputs are tied off rather than dropped so that every segment has the same gate delay.
xseg1_na1 segbar1 vdd seg1_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg1_na2 seg1_nstack l1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg1_nb segbar1 h1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg1_pa1 segbar1 vdd seg1_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg1_pa2 segbar1 l1 seg1_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg1_pb seg1_pstack h1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg2_na1 segbar2 vdd seg2_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg2_na2 seg2_nstack l2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg2_nb segbar2 h1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg2_pa1 segbar2 vdd seg2_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg2_pa2 segbar2 l2 seg2_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg2_pb seg2_pstack h1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg3_na1 segbar3 vdd seg3_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg3_na2 seg3_nstack l3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg3_nb segbar3 h1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg3_pa1 segbar3 vdd seg3_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg3_pa2 segbar3 l3 seg3_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg3_pb seg3_pstack h1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg4_na1 segbar4 h1 seg4_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg4_na2 seg4_nstack vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg4_nb segbar4 h2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg4_pa1 segbar4 h1 seg4_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg4_pa2 segbar4 vdd seg4_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg4_pb seg4_pstack h2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg5_na1 segbar5 h1 seg5_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg5_na2 seg5_nstack l1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg5_nb segbar5 h2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg5_pa1 segbar5 h1 seg5_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg5_pa2 segbar5 l1 seg5_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg5_pb seg5_pstack h2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg6_na1 segbar6 h1 seg6_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg6_na2 seg6_nstack l2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg6_nb segbar6 h2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg6_pa1 segbar6 h1 seg6_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg6_pa2 segbar6 l2 seg6_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg6_pb seg6_pstack h2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg7_na1 segbar7 h1 seg7_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg7_na2 seg7_nstack l3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg7_nb segbar7 h2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg7_pa1 segbar7 h1 seg7_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg7_pa2 segbar7 l3 seg7_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg7_pb seg7_pstack h2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg8_na1 segbar8 h2 seg8_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg8_na2 seg8_nstack vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg8_nb segbar8 h3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg8_pa1 segbar8 h2 seg8_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg8_pa2 segbar8 vdd seg8_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg8_pb seg8_pstack h3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg9_na1 segbar9 h2 seg9_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg9_na2 seg9_nstack l1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg9_nb segbar9 h3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg9_pa1 segbar9 h2 seg9_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg9_pa2 segbar9 l1 seg9_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg9_pb seg9_pstack h3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg10_na1 segbar10 h2 seg10_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg10_na2 seg10_nstack l2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg10_nb segbar10 h3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg10_pa1 segbar10 h2 seg10_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg10_pa2 segbar10 l2 seg10_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg10_pb seg10_pstack h3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg11_na1 segbar11 h2 seg11_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg11_na2 seg11_nstack l3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg11_nb segbar11 h3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg11_pa1 segbar11 h2 seg11_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg11_pa2 segbar11 l3 seg11_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg11_pb seg11_pstack h3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg12_na1 segbar12 h3 seg12_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg12_na2 seg12_nstack vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg12_nb segbar12 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg12_pa1 segbar12 h3 seg12_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg12_pa2 segbar12 vdd seg12_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg12_pb seg12_pstack vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg13_na1 segbar13 h3 seg13_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg13_na2 seg13_nstack l1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg13_nb segbar13 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg13_pa1 segbar13 h3 seg13_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg13_pa2 segbar13 l1 seg13_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg13_pb seg13_pstack vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg14_na1 segbar14 h3 seg14_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg14_na2 seg14_nstack l2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg14_nb segbar14 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg14_pa1 segbar14 h3 seg14_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg14_pa2 segbar14 l2 seg14_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg14_pb seg14_pstack vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2
xseg15_na1 segbar15 h3 seg15_nstack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair at twice the inverter NMOS
xseg15_na2 seg15_nstack l3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair
xseg15_nb segbar15 vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; inverter NMOS
xseg15_pa1 segbar15 h3 seg15_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb, twice the inverter PMOS
xseg15_pa2 segbar15 l3 seg15_pstack vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pb
xseg15_pb seg15_pstack vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; in series with pa1 or pa2

* binary bits, two extra inverters for the predecoder and AOI depth
xin5_n bar5 tune5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum
xin5_p bar5 tune5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xdelay_a5_n del5 bar5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, delay only
xdelay_a5_p del5 bar5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xdelay_b5_n drive5 del5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, delay only
xdelay_b5_p drive5 del5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xin4_n bar4 tune4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum
xin4_p bar4 tune4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xdelay_a4_n del4 bar4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, delay only
xdelay_a4_p del4 bar4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xdelay_b4_n drive4 del4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, delay only
xdelay_b4_p drive4 del4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xin3_n bar3 tune3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum
xin3_p bar3 tune3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xdelay_a3_n del3 bar3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, delay only
xdelay_a3_p del3 bar3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xdelay_b3_n drive3 del3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, delay only
xdelay_b3_p drive3 del3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xin2_n bar2 tune2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum
xin2_p bar2 tune2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xdelay_a2_n del2 bar2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, delay only
xdelay_a2_p del2 bar2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xdelay_b2_n drive2 del2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, delay only
xdelay_b2_p drive2 del2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xin1_n bar1 tune1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum
xin1_p bar1 tune1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xdelay_a1_n del1 bar1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, delay only
xdelay_a1_p del1 bar1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xdelay_b1_n drive1 del1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, delay only
xdelay_b1_p drive1 del1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xin0_n bar0 tune0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum
xin0_p bar0 tune0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xdelay_a0_n del0 bar0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, delay only
xdelay_a0_p del0 bar0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges
xdelay_b0_n drive0 del0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, delay only
xdelay_b0_p drive0 del0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice the NMOS for equal edges

* segment legs, 2R each, each worth the whole binary ladder (64 LSB)
xswitch_seg1_n segleg1 segbar1 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg1_p segleg1 segbar1 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a1 segleg1 segmid1 vss rppd w=1u l=38u  ; unit R, 10 kohm, 2R as two units for matching
xrseg_b1 segmid1 out vss rppd w=1u l=38u  ; unit R
xswitch_seg2_n segleg2 segbar2 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg2_p segleg2 segbar2 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a2 segleg2 segmid2 vss rppd w=1u l=38u  ; unit R
xrseg_b2 segmid2 out vss rppd w=1u l=38u  ; unit R
xswitch_seg3_n segleg3 segbar3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg3_p segleg3 segbar3 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a3 segleg3 segmid3 vss rppd w=1u l=38u  ; unit R
xrseg_b3 segmid3 out vss rppd w=1u l=38u  ; unit R
xswitch_seg4_n segleg4 segbar4 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg4_p segleg4 segbar4 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a4 segleg4 segmid4 vss rppd w=1u l=38u  ; unit R
xrseg_b4 segmid4 out vss rppd w=1u l=38u  ; unit R
xswitch_seg5_n segleg5 segbar5 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg5_p segleg5 segbar5 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a5 segleg5 segmid5 vss rppd w=1u l=38u  ; unit R
xrseg_b5 segmid5 out vss rppd w=1u l=38u  ; unit R
xswitch_seg6_n segleg6 segbar6 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg6_p segleg6 segbar6 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a6 segleg6 segmid6 vss rppd w=1u l=38u  ; unit R
xrseg_b6 segmid6 out vss rppd w=1u l=38u  ; unit R
xswitch_seg7_n segleg7 segbar7 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg7_p segleg7 segbar7 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a7 segleg7 segmid7 vss rppd w=1u l=38u  ; unit R
xrseg_b7 segmid7 out vss rppd w=1u l=38u  ; unit R
xswitch_seg8_n segleg8 segbar8 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg8_p segleg8 segbar8 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a8 segleg8 segmid8 vss rppd w=1u l=38u  ; unit R
xrseg_b8 segmid8 out vss rppd w=1u l=38u  ; unit R
xswitch_seg9_n segleg9 segbar9 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg9_p segleg9 segbar9 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a9 segleg9 segmid9 vss rppd w=1u l=38u  ; unit R
xrseg_b9 segmid9 out vss rppd w=1u l=38u  ; unit R
xswitch_seg10_n segleg10 segbar10 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg10_p segleg10 segbar10 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a10 segleg10 segmid10 vss rppd w=1u l=38u  ; unit R
xrseg_b10 segmid10 out vss rppd w=1u l=38u  ; unit R
xswitch_seg11_n segleg11 segbar11 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg11_p segleg11 segbar11 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a11 segleg11 segmid11 vss rppd w=1u l=38u  ; unit R
xrseg_b11 segmid11 out vss rppd w=1u l=38u  ; unit R
xswitch_seg12_n segleg12 segbar12 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg12_p segleg12 segbar12 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a12 segleg12 segmid12 vss rppd w=1u l=38u  ; unit R
xrseg_b12 segmid12 out vss rppd w=1u l=38u  ; unit R
xswitch_seg13_n segleg13 segbar13 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg13_p segleg13 segbar13 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a13 segleg13 segmid13 vss rppd w=1u l=38u  ; unit R
xrseg_b13 segmid13 out vss rppd w=1u l=38u  ; unit R
xswitch_seg14_n segleg14 segbar14 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg14_p segleg14 segbar14 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a14 segleg14 segmid14 vss rppd w=1u l=38u  ; unit R
xrseg_b14 segmid14 out vss rppd w=1u l=38u  ; unit R
xswitch_seg15_n segleg15 segbar15 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch_seg15_p segleg15 segbar15 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrseg_a15 segleg15 segmid15 vss rppd w=1u l=38u  ; unit R
xrseg_b15 segmid15 out vss rppd w=1u l=38u  ; unit R

* binary ladder, bit 5 down to bit 0
xswitch5_n leg5 drive5 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch5_p leg5 drive5 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrleg_a5 leg5 mid5 vss rppd w=1u l=38u  ; unit R
xrleg_b5 mid5 node5 vss rppd w=1u l=38u  ; unit R
xrseries5 node5 node4 vss rppd w=1u l=38u  ; unit R
xswitch4_n leg4 drive4 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch4_p leg4 drive4 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrleg_a4 leg4 mid4 vss rppd w=1u l=38u  ; unit R
xrleg_b4 mid4 node4 vss rppd w=1u l=38u  ; unit R
xrseries4 node4 node3 vss rppd w=1u l=38u  ; unit R
xswitch3_n leg3 drive3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch3_p leg3 drive3 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrleg_a3 leg3 mid3 vss rppd w=1u l=38u  ; unit R
xrleg_b3 mid3 node3 vss rppd w=1u l=38u  ; unit R
xrseries3 node3 node2 vss rppd w=1u l=38u  ; unit R
xswitch2_n leg2 drive2 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch2_p leg2 drive2 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrleg_a2 leg2 mid2 vss rppd w=1u l=38u  ; unit R
xrleg_b2 mid2 node2 vss rppd w=1u l=38u  ; unit R
xrseries2 node2 node1 vss rppd w=1u l=38u  ; unit R
xswitch1_n leg1 drive1 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch1_p leg1 drive1 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrleg_a1 leg1 mid1 vss rppd w=1u l=38u  ; unit R
xrleg_b1 mid1 node1 vss rppd w=1u l=38u  ; unit R
xrseries1 node1 node0 vss rppd w=1u l=38u  ; unit R
xswitch0_n leg0 drive0 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 26 ohm at tt, 0.13% of the 2R leg
xswitch0_p leg0 drive0 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, on-resistance within 6 ohm of the NMOS at every corner
xrleg_a0 leg0 mid0 vss rppd w=1u l=38u  ; unit R
xrleg_b0 mid0 node0 vss rppd w=1u l=38u  ; unit R

* termination
xterm_n term vdd vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; same on-resistance as a leg pull-down
xrterm_a node0 termmid vss rppd w=1u l=38u  ; unit R
xrterm_b termmid term vss rppd w=1u l=38u  ; unit R

* The ladder's R at node5 plus one more R makes the binary half look like one more 2R leg.
xrtop node5 out vss rppd w=1u l=38.07u  ; R plus half a leg switch (18 ohm), so the binary half matches a segment leg

* output divider and pole
* The span is scaled to 0.373 vdd because the varactor biases cannot rise above about 1 V. It
* starts 0.035 vdd up, and the varactor biases carry the same offset.
xrout out vtune vss rppd w=1u l=35.4u  ; 9.2 kohm, 10.4 kohm with the ladder's 1.25 kohm
xrshunt vtune vss vss rppd w=1u l=25.2u  ; 6.5 kohm shunt
xroffset vdd vtune vss rppd w=0.5u l=215u  ; 109 kohm, about 42 mV offset at code 0
xcpole vtune vss cap_cmim w=30u l=30u  ; 1.35 pF on 3.9 kohm, pole near 30 MHz

* wiring
cw_out out vss 20f  ; sixteen legs meet here
cw_vtune vtune vss 10f  ; route to the varactors
.ends tune_dac
