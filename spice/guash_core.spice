* guash_core: the amplifier and its common-mode loop, the part to be drawn as one core.
* The sampling and test capacitors sit in guash_sampler until the core is drawn.
.subckt guash_core VDD VSS AIP AIN OUTP OUTN VCMI VCTRL P1 P1B P2 P2B
xamp  VDD VSS AIP AIN OUTP OUTN VCTRL guash_amp
xcmfb VDD VSS OUTP OUTN VCMI VCTRL P1 P1B P2 P2B guash_cmfb
.ends guash_core
