model_leak: sampling switch off-current against input and plate voltage, for the model
.option method=gear reltol=1e-5 vntol=1e-7
vdda vdda 0 {vdd}

* OFF-CURRENT
* Nine switches held off, input and plate each at 0, 0.6 or 1.2 V; the plate's source carries
* the droop current.
vsoff soff 0 0
vli0_0 li0_0 0 0
vlo0_0 lo0_0 0 0
xl0_0 li0_0 lo0_0 soff vdda 0 tgate
vli0_600 li0_600 0 0
vlo0_600 lo0_600 0 0.6
xl0_600 li0_600 lo0_600 soff vdda 0 tgate
vli0_1200 li0_1200 0 0
vlo0_1200 lo0_1200 0 1.2
xl0_1200 li0_1200 lo0_1200 soff vdda 0 tgate
vli600_0 li600_0 0 0.6
vlo600_0 lo600_0 0 0
xl600_0 li600_0 lo600_0 soff vdda 0 tgate
vli600_600 li600_600 0 0.6
vlo600_600 lo600_600 0 0.6
xl600_600 li600_600 lo600_600 soff vdda 0 tgate
vli600_1200 li600_1200 0 0.6
vlo600_1200 lo600_1200 0 1.2
xl600_1200 li600_1200 lo600_1200 soff vdda 0 tgate
vli1200_0 li1200_0 0 1.2
vlo1200_0 lo1200_0 0 0
xl1200_0 li1200_0 lo1200_0 soff vdda 0 tgate
vli1200_600 li1200_600 0 1.2
vlo1200_600 lo1200_600 0 0.6
xl1200_600 li1200_600 lo1200_600 soff vdda 0 tgate
vli1200_1200 li1200_1200 0 1.2
vlo1200_1200 lo1200_1200 0 1.2
xl1200_1200 li1200_1200 lo1200_1200 soff vdda 0 tgate

.save i(vlo0_0) i(vlo0_600) i(vlo0_1200) i(vlo600_0) i(vlo600_600) i(vlo600_1200)
+ i(vlo1200_0) i(vlo1200_600) i(vlo1200_1200)

.control
set num_threads=1
tran 1n 450n

* OFF-CURRENT INTO THE PLATE
* A source's current is positive into its positive node, so it is what the switch drives into
* the plate.
meas tran il0_0 avg i(vlo0_0) from=250n to=450n
echo "leak_0_0 = $&il0_0"
meas tran il0_600 avg i(vlo0_600) from=250n to=450n
echo "leak_0_600 = $&il0_600"
meas tran il0_1200 avg i(vlo0_1200) from=250n to=450n
echo "leak_0_1200 = $&il0_1200"
meas tran il600_0 avg i(vlo600_0) from=250n to=450n
echo "leak_600_0 = $&il600_0"
meas tran il600_600 avg i(vlo600_600) from=250n to=450n
echo "leak_600_600 = $&il600_600"
meas tran il600_1200 avg i(vlo600_1200) from=250n to=450n
echo "leak_600_1200 = $&il600_1200"
meas tran il1200_0 avg i(vlo1200_0) from=250n to=450n
echo "leak_1200_0 = $&il1200_0"
meas tran il1200_600 avg i(vlo1200_600) from=250n to=450n
echo "leak_1200_600 = $&il1200_600"
meas tran il1200_1200 avg i(vlo1200_1200) from=250n to=450n
echo "leak_1200_1200 = $&il1200_1200"
.endc
.end
