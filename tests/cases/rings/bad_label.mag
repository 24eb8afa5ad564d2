magic
tech sky130A
magscale 1 2
timestamp 1797930989
<< metal1 >>
rect 0 0 40 40
<< labels >>
flabel metal1 0 0 40 FreeSans 2 0 0 0 vss
port 1 nsew
<< end >>
