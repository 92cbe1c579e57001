* The cells of bench states
* bank180, extracted by Magic
.subckt bank180 a b
.ends
* bank90, extracted by Magic
.subckt bank90 a b
.ends
* bank45, extracted by Magic
.subckt bank45 a b
.ends
* bank22, extracted by Magic
.subckt bank22 a b
.ends
* bank11, extracted by Magic
.subckt bank11 a b
.ends
* driver
.subckt driver b0 g0
.ends
