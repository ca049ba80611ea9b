* CODE BUS
* Sources that put an internal code on CODE0 to CODE4 at a logic level, each through r, as the
* sequencer drives the bus. A deck takes the bus over from the sequencer with a small r, and leaves
* it to the sequencer with a large one.
.subckt gurbq_code_bus CODE0 CODE1 CODE2 CODE3 CODE4 value=0 level=1.8 r=1
VBIT0 bit0 0 {level*(value - 2*floor(value/2))}
VBIT1 bit1 0 {level*(floor(value/2) - 2*floor(value/4))}
VBIT2 bit2 0 {level*(floor(value/4) - 2*floor(value/8))}
VBIT3 bit3 0 {level*(floor(value/8) - 2*floor(value/16))}
VBIT4 bit4 0 {level*floor(value/16)}
RBIT0 bit0 CODE0 {r}
RBIT1 bit1 CODE1 {r}
RBIT2 bit2 CODE2 {r}
RBIT3 bit3 CODE3 {r}
RBIT4 bit4 CODE4 {r}
.ends gurbq_code_bus
