* LINE SECTION
* 50 um of the 50 ohm TopMetal2 line as a T: 0.33 pH/um with Q = 15 at 60 GHz and 27 C (TC1RSTM2,
* 3800 ppm/K), and 0.133 fF/um. coil_scale leaves the lines alone.
.subckt line_section a b vss
L1 a m1 8.25p
R1 m1 mid {2*3.14159265*60e9*8.25p/15} tc1=3.8e-3
Xc mid vss cparasitic c=6.65f
L2 mid m2 8.25p
R2 m2 b {2*3.14159265*60e9*8.25p/15} tc1=3.8e-3
.ends line_section

* LINE
* Any multiple of 50 um up to 400 um. Any other length takes a diode whose model does not exist,
* so ngspice stops with an error and the run fails. A missing subcircuit would not serve, because
* ngspice looks up every subcircuit of every branch before it evaluates the condition.
.subckt line a b vss length=100
.param sections={length/50}
.if (sections == 1)
X1 a b vss line_section
.elseif (sections == 2)
X1 a n1 vss line_section
X2 n1 b vss line_section
.elseif (sections == 3)
X1 a n1 vss line_section
X2 n1 n2 vss line_section
X3 n2 b vss line_section
.elseif (sections == 4)
X1 a n1 vss line_section
X2 n1 n2 vss line_section
X3 n2 n3 vss line_section
X4 n3 b vss line_section
.elseif (sections == 5)
X1 a n1 vss line_section
X2 n1 n2 vss line_section
X3 n2 n3 vss line_section
X4 n3 n4 vss line_section
X5 n4 b vss line_section
.elseif (sections == 6)
X1 a n1 vss line_section
X2 n1 n2 vss line_section
X3 n2 n3 vss line_section
X4 n3 n4 vss line_section
X5 n4 n5 vss line_section
X6 n5 b vss line_section
.elseif (sections == 7)
X1 a n1 vss line_section
X2 n1 n2 vss line_section
X3 n2 n3 vss line_section
X4 n3 n4 vss line_section
X5 n4 n5 vss line_section
X6 n5 n6 vss line_section
X7 n6 b vss line_section
.elseif (sections == 8)
X1 a n1 vss line_section
X2 n1 n2 vss line_section
X3 n2 n3 vss line_section
X4 n3 n4 vss line_section
X5 n4 n5 vss line_section
X6 n5 n6 vss line_section
X7 n6 n7 vss line_section
X8 n7 b vss line_section
.else
Dunbuildable a b line_length_is_not_a_multiple_of_50_um_up_to_400_um
.endif
.ends line
