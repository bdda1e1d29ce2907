* Start-up stand-in for the output nodes

* Hold n6 a volt above n5
vnext n6 0 {vdd + 6}

* Ramp VPP
* It rises from 5 V to 5.4 V until 100 T, then to 6.6 V at 150 T.
vout vpp 0 PWL(0 5 {100/fclk} 5.4 {150/fclk} 6.6)
