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

* MICROSTRIP OVER THE METAL1 PLANE
* L and C per um of a strip over the Metal1 plane, from the closed-form formulas of Hammerstad and
* Jensen ("Accurate models for microstrip computer-aided design", 1980) with their correction for the
* strip's thickness: zair is the impedance of the strip in air, and eopen the effective permittivity
* of a strip with oxide below and air above. Heights are from the Metal1 top (SG13G2 Process
* Specification section 2.16): TopMetal1 4.97 um (four ILD of 0.54 um, Metal2 to Metal5 of 0.49 um and
* TILDTM1 of 0.85 um), TopMetal2 9.77 um (with TopMetal1's 2 um and TILTM2's 2.8 um), in oxide of
* er = 4.1.
.func hjfill(u) {6+(2*3.14159265-6)*exp(-pow(30.666/u,0.7528))}
.func zair(u) {59.958*ln(hjfill(u)/u+sqrt(1+4/(u*u)))}
.func widen(u,th) {th/3.14159265*ln(1+4*exp(1)/(th/pow(tanh(sqrt(6.517*u)),2)))}
.func hja(u) {1+ln((pow(u,4)+pow(u/52,2))/(pow(u,4)+0.432))/49+ln(1+pow(u/18.1,3))/18.7}
.func hjb(er) {0.564*pow((er-0.9)/(er+3),0.053)}
.func eopen(u,er) {(er+1)/2+(er-1)/2*pow(1+10/u,-hja(u)*hjb(er))}
.func lstrip(w,h,t) {zair(w/h+widen(w/h,t/h))/2.998e8*1e-6}
.func cstrip(w,h,t,er,open) {(open*eopen(w/h+0.5*(1+1/cosh(sqrt(er-1)))*widen(w/h,t/h),er)
+ *pow(zair(w/h+widen(w/h,t/h))/zair(w/h+0.5*(1+1/cosh(sqrt(er-1)))*widen(w/h,t/h)),2)+(1-open)*er)
+ /(zair(w/h+widen(w/h,t/h))*2.998e8)*1e-6}

* WIRE
* Leads, straps and the traces that join coil terminals: TopMetal1, 3 um wide, over the plane. The
* oxide above it (TILTM2, the TopMetal2 level and the passivation) is thicker than the 4.97 um below,
* so the strip is taken as embedded, with er as its effective permittivity: 0.418 pH/um and
* 0.109 fF/um. Q = 15 at 60 GHz and 27 C, with TC1RSTM1 (3700 ppm/K).
.subckt wire a b vss length=30
.param lum={lstrip(3,4.97,2)} cum={cstrip(3,4.97,2,4.1,0)}
L1 a mid {lum*length}
R1 mid b {2*3.14159265*60e9*lum*length/15} tc1=3.7e-3
Xca a vss cparasitic c={cum*length/2}
Xcb b vss cparasitic c={cum*length/2}
.ends wire
