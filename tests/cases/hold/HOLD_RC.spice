* Switch-level stand-in for an ANT cell whose only leakage is two resistors on Y.
* Y floats with 1 fF of its own plus the load, toward 0.25 VDD through 15 MOhm (20 MOhm to
* VSS, 60 MOhm to VDD). dyn has no leakage path beyond the switches' 1e14 Ohm.
.model clocked sw vt=0.66 vh=0.01 ron=1k roff=1e14

.subckt HOLD_RC CLK A Y VDD VSS
* precharge while CLK is low, evaluate while it is high
SP1 dyn VDD VDD CLK clocked
SN1 dyn foot CLK VSS clocked
SNA foot VSS A VSS clocked
Cdyn dyn VSS 2f

* Y follows !dyn while CLK is high
SUP Y up CLK VSS clocked
SP2 up VDD VDD dyn clocked
SDN Y down CLK VSS clocked
SN2 down VSS dyn VSS clocked
Cy Y VSS 1f
RLEAKDN Y VSS 20meg
RLEAKUP Y VDD 60meg
.ends HOLD_RC
