magic
tech sky130A
magscale 1 2
timestamp 1797930989
<< metal1 >>
rect 0 0 40 40
<< labels >>
port 1 nsew
flabel metal1 0 0 40 40 0 FreeSans 2 0 0 0 vss
<< end >>
