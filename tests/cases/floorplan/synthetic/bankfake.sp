* Two MIMs in series between the ports, each 3 um below its port on the top edge of a 100 x 10 um
* outline, a third from their middle to gnd_rf 2.5 um above the bottom edge, and a resistor 1 um
* below port a, which carries no RF current and so does not count.
.subckt bankfake a b gnd_rf
XC1 a middle cap_cmim w=5u l=5u
XC2 b middle cap_cmim w=5u l=5u
XC3 middle gnd_rf cap_cmim w=5u l=5u
XR1 a middle middle rppd w=0.5u l=4u
.ends bankfake
