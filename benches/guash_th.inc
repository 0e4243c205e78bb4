* The whole circuit in a bench (after benches/guash_fixture.inc): guash_th and a digital input on each flag and
* on each decision pin.
xth vdd 0 inp inn vcmi vrp vrn vtp vtn mode clk test vthl vthh vcml vcmh vszl vszh outp outn dp dn pass fail done
+ guash_th
CFP pass 0 20f
CFF fail 0 20f
CFD done 0 20f
CDP dp 0 20f
CDN dn 0 20f
