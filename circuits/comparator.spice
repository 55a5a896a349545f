.subckt comparator vdd vss clk inp inn out out_n

* CLOCK BUFFER
* Twice the first size, because clock_n carries about 16 fF of drawn wiring besides the tail's gate.
xmclock_p clock_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xmclock_n clock_n clk vss vss sg13_lv_nmos w=1u l=0.13u

* TAIL AND INPUT PAIR
* The tail is starved on purpose, so the pair integrates for tens of ns. The edge kickback on inp
* then averages out instead of deciding the bit. It was 10 um long until the drawn wiring put about
* 12 fF on set and set_n, which made the decision take 76 ns at typical. At 5 um it takes 41 ns.
xmtail tail clock_n vdd vdd sg13_lv_pmos w=0.15u l=5u   ; starved tail, sets the integration time
xminput_p side_p inp tail vdd sg13_lv_pmos w=1u l=0.26u  ; small gate, little charge kicked into vi
xminput_n side_n inn tail vdd sg13_lv_pmos w=1u l=0.26u

* REGENERATIVE LATCH
* set rises when inp > inn, set_n when inp < inn.
xmlatch_pp set_n set side_p vdd sg13_lv_pmos w=1u l=0.13u
xmlatch_pn set set_n side_n vdd sg13_lv_pmos w=1u l=0.13u
xmlatch_np set_n set vss vss sg13_lv_nmos w=0.5u l=0.13u
xmlatch_nn set set_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* RESET WHILE CLK IS LOW
xmreset_side_p side_p clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmreset_side_n side_n clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmreset_set_n set_n clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmreset_set set clock_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* NOR SR LATCH
* Both inputs sit low during reset, so the latch holds the last decision until the next edge. The
* gates are twice the first size, because out and out_n carry about 20 fF of drawn wiring each.
xmhold_out_p1 out_pull set_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xmhold_out_p2 out out_n out_pull vdd sg13_lv_pmos w=2u l=0.13u
xmhold_out_n1 out set_n vss vss sg13_lv_nmos w=1u l=0.13u
xmhold_out_n2 out out_n vss vss sg13_lv_nmos w=1u l=0.13u
xmhold_outn_p1 out_n_pull set vdd vdd sg13_lv_pmos w=2u l=0.13u
xmhold_outn_p2 out_n out out_n_pull vdd sg13_lv_pmos w=2u l=0.13u
xmhold_outn_n1 out_n set vss vss sg13_lv_nmos w=1u l=0.13u
xmhold_outn_n2 out_n out vss vss sg13_lv_nmos w=1u l=0.13u

.ends comparator
