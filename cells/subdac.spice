.subckt subdac h l en amp hq lq up upb dn dnb z zb dvdd vss

* held decisions
xholdh hq h en dvdd vss sg13g2_dlhq_1
xholdl lq l en dvdd vss sg13g2_dlhq_1

* select
xmid mid hq lq dvdd vss sg13g2_nor2_1

* switch drivers, 75 fF each
* amp low in power-down leaves every nand high and every inverter low
xupb upb hq amp dvdd vss sg13g2_nand2_2
xdnb dnb lq amp dvdd vss sg13g2_nand2_2
xzb zb mid amp dvdd vss sg13g2_nand2_2
xup up upb dvdd vss sg13g2_inv_2
xdn dn dnb dvdd vss sg13g2_inv_2
xz z zb dvdd vss sg13g2_inv_2
.ends
