* StrongARM comparator with NAND set-reset latch
* The layout splits the input pair and both latch pairs into four units a device and the tail into
* two, which LVS merges. Its dummies have every terminal on vss or vdd and drop out of LVS.

.subckt comparator inp inn clk d dn vdd vss

* clocked tail
XMtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2          $ strong switch, keeps the tail near vss

* input pair
XMinp mid_p inp tail vss sg13_lv_nmos w=6u l=0.5u ng=2           $ 3 um2 for about 3 mV pair offset sigma
XMinn mid_n inn tail vss sg13_lv_nmos w=6u l=0.5u ng=2           $ same as XMinp

* cross-coupled latch
XMlnp latch_n latch_p mid_p vss sg13_lv_nmos w=2u l=0.4u         $ long enough that its offset stays below the pair's
XMlnn latch_p latch_n mid_n vss sg13_lv_nmos w=2u l=0.4u         $ same as XMlnp
XMlpp latch_n latch_p vdd vdd sg13_lv_pmos w=2u l=0.2u           $ strong pull-up keeps the losing side above 0.48 V
XMlpn latch_p latch_n vdd vdd sg13_lv_pmos w=2u l=0.2u           $ same as XMlpp

* precharge while clk is low
XMrlp latch_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u            $ resets well within the low half period
XMrln latch_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u            $ same as XMrlp
XMrmp mid_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u              $ clears the pair drains, no memory
XMrmn mid_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u              $ same as XMrmp

* low-threshold inverters
* The losing latch node dips to about 0.48 V at slow_cold before it returns to vdd. These inverters
* switch between 0.33 and 0.45 V, so only the winning side reaches the set-reset latch.
XMsn set latch_n vss vss sg13_lv_nmos w=4u l=0.13u               $ strong pull-down for the low threshold
XMsp set latch_n vdd vdd sg13_lv_pmos w=0.15u l=0.3u             $ weak pull-up for the low threshold
XMrn reset latch_p vss vss sg13_lv_nmos w=4u l=0.13u             $ same as XMsn
XMrp reset latch_p vdd vdd sg13_lv_pmos w=0.15u l=0.3u           $ same as XMsp

XMsbn set_b set vss vss sg13_lv_nmos w=0.5u l=0.13u              $ plain inverter, light load on set
XMsbp set_b set vdd vdd sg13_lv_pmos w=1u l=0.13u                $ plain inverter
XMrbn reset_b reset vss vss sg13_lv_nmos w=0.5u l=0.13u          $ same as XMsbn
XMrbp reset_b reset vdd vdd sg13_lv_pmos w=1u l=0.13u            $ same as XMsbp

* set-reset latch, holds d and dn while the StrongARM precharges
XMdp1 d set_b vdd vdd sg13_lv_pmos w=1u l=0.13u                  $ NAND2, close to the kit's nand2_1
XMdp2 d dn vdd vdd sg13_lv_pmos w=1u l=0.13u                     $ NAND2
XMdn1 d set_b d_stack vss sg13_lv_nmos w=0.8u l=0.13u            $ NAND2 stack
XMdn2 d_stack dn vss vss sg13_lv_nmos w=0.8u l=0.13u             $ NAND2 stack
XMbp1 dn reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u               $ same as XMdp1
XMbp2 dn d vdd vdd sg13_lv_pmos w=1u l=0.13u                     $ same as XMdp2
XMbn1 dn reset_b dn_stack vss sg13_lv_nmos w=0.8u l=0.13u        $ same as XMdn1
XMbn2 dn_stack d vss vss sg13_lv_nmos w=0.8u l=0.13u             $ same as XMdn2

.ends comparator
