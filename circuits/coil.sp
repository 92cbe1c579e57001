* BANK SURROUNDINGS
* strap scales every ground strap from its floorplan length, bank_load adds that many fF to every
* bank port, and coil_scale moves the inductance and resistance of every coil together. All three
* show the margin against a layout or an EM model that is off.
.param strap=1 bank_load=0 coil_scale=1

* COIL
* A one-turn TopMetal2 loop, 3 um wide, Q = 15 at 60 GHz and 27 C. The series resistor follows the
* sheet resistance of TopMetal2 (TC1RSTM2, 3800 ppm/K, SG13G2 Process Specification section 2.13).
* The loop radius is found from L = mu0 r (ln(8 r / a) - 2), a = 1.34 um for a 3 x 3 um section,
* by fixed-point steps. Half the loop's capacitance to the substrate, 0.087 fF/um for 3 um of
* TopMetal2 11.2 um above it, sits at each end.
.subckt coil a b vss l=100p
.param ph={l*1e12}
.param r1={ph/(1.2566*max(ln(8*50/1.34)-2, 0.5))}
.param r2={ph/(1.2566*max(ln(8*r1/1.34)-2, 0.5))}
.param r3={ph/(1.2566*max(ln(8*r2/1.34)-2, 0.5))}
.param r4={ph/(1.2566*max(ln(8*r3/1.34)-2, 0.5))}
.param r5={ph/(1.2566*max(ln(8*r4/1.34)-2, 0.5))}
.param r6={ph/(1.2566*max(ln(8*r5/1.34)-2, 0.5))}
.param r7={ph/(1.2566*max(ln(8*r6/1.34)-2, 0.5))}
.param r8={ph/(1.2566*max(ln(8*r7/1.34)-2, 0.5))}
.param cend={0.087e-15*3.14159265*r8}
L1 a mid {l*coil_scale}
R1 mid b {2*3.14159265*60e9*l/15*coil_scale} tc1=3.8e-3
Xca a vss cparasitic c={cend}
Xcb b vss cparasitic c={cend}
.ends coil

* WIRE
* Leads and straps on TopMetal1: 0.33 pH/um, Q = 15 at 60 GHz and 27 C with TC1RSTM1
* (3700 ppm/K), and 0.098 fF/um to the substrate, half at each end.
.subckt wire a b vss length=30
L1 a mid {0.33p*length}
R1 mid b {2*3.14159265*60e9*0.33p*length/15} tc1=3.7e-3
Xca a vss cparasitic c={0.049f*length}
Xcb b vss cparasitic c={0.049f*length}
.ends wire
