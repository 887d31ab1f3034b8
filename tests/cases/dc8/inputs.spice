* dc8 inputs: eight differential DC inputs (V) about a 0.6 V common mode, one a conversion,
* spread over the +-1.2 V range; the outer two lie within 20 mV of full scale, where a full
* scale of VREF * Cs / (Cs + Cp) would clip. Read by benches/dc8.sp and benches/dc8.py.
.param vd1 = -1.18
.param vd2 = -0.83
.param vd3 = -0.47
.param vd4 = -0.12
.param vd5 = 0.21
.param vd6 = 0.55
.param vd7 = 0.9
.param vd8 = 1.18
