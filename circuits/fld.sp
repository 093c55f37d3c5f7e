* False-lock detector
* A buffer on each tap, flops on taps 1, 2, 3, 5, 6, 7 and 8 clocked by buffered tap 0, and dummy
* flops on taps 0 and 4. Every tap drives the same first inverter, and every buffered tap drives
* one flop data input. Static master-slave flops hold the word for a whole reference period.
.subckt fld tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 word0 word1 word2 word3 word4 word5 early vdd vss
* Tap buffers
Nfirst0p first0 tap0 vdd vdd pmos_rvt nfin=2 l=20n $ small equal load on every tap
Nfirst0n first0 tap0 vss vss nmos_rvt nfin=2 l=20n $ small equal load on every tap
Nsecond0p buffered0 first0 vdd vdd pmos_rvt nfin=3 l=20n $ squares the slow tap edge
Nsecond0n buffered0 first0 vss vss nmos_rvt nfin=3 l=20n $ squares the slow tap edge
Cfirst0 first0 vss {0.15f*cfac}
Cbuffered0 buffered0 vss {0.15f*cfac}
Nfirst1p first1 tap1 vdd vdd pmos_rvt nfin=2 l=20n $ small equal load on every tap
Nfirst1n first1 tap1 vss vss nmos_rvt nfin=2 l=20n $ small equal load on every tap
Nsecond1p buffered1 first1 vdd vdd pmos_rvt nfin=3 l=20n $ squares the slow tap edge
Nsecond1n buffered1 first1 vss vss nmos_rvt nfin=3 l=20n $ squares the slow tap edge
Cfirst1 first1 vss {0.15f*cfac}
Cbuffered1 buffered1 vss {0.15f*cfac}
Nfirst2p first2 tap2 vdd vdd pmos_rvt nfin=2 l=20n $ small equal load on every tap
Nfirst2n first2 tap2 vss vss nmos_rvt nfin=2 l=20n $ small equal load on every tap
Nsecond2p buffered2 first2 vdd vdd pmos_rvt nfin=3 l=20n $ squares the slow tap edge
Nsecond2n buffered2 first2 vss vss nmos_rvt nfin=3 l=20n $ squares the slow tap edge
Cfirst2 first2 vss {0.15f*cfac}
Cbuffered2 buffered2 vss {0.15f*cfac}
Nfirst3p first3 tap3 vdd vdd pmos_rvt nfin=2 l=20n $ small equal load on every tap
Nfirst3n first3 tap3 vss vss nmos_rvt nfin=2 l=20n $ small equal load on every tap
Nsecond3p buffered3 first3 vdd vdd pmos_rvt nfin=3 l=20n $ squares the slow tap edge
Nsecond3n buffered3 first3 vss vss nmos_rvt nfin=3 l=20n $ squares the slow tap edge
Cfirst3 first3 vss {0.15f*cfac}
Cbuffered3 buffered3 vss {0.15f*cfac}
Nfirst4p first4 tap4 vdd vdd pmos_rvt nfin=2 l=20n $ small equal load on every tap
Nfirst4n first4 tap4 vss vss nmos_rvt nfin=2 l=20n $ small equal load on every tap
Nsecond4p buffered4 first4 vdd vdd pmos_rvt nfin=3 l=20n $ squares the slow tap edge
Nsecond4n buffered4 first4 vss vss nmos_rvt nfin=3 l=20n $ squares the slow tap edge
Cfirst4 first4 vss {0.15f*cfac}
Cbuffered4 buffered4 vss {0.15f*cfac}
Nfirst5p first5 tap5 vdd vdd pmos_rvt nfin=2 l=20n $ small equal load on every tap
Nfirst5n first5 tap5 vss vss nmos_rvt nfin=2 l=20n $ small equal load on every tap
Nsecond5p buffered5 first5 vdd vdd pmos_rvt nfin=3 l=20n $ squares the slow tap edge
Nsecond5n buffered5 first5 vss vss nmos_rvt nfin=3 l=20n $ squares the slow tap edge
Cfirst5 first5 vss {0.15f*cfac}
Cbuffered5 buffered5 vss {0.15f*cfac}
Nfirst6p first6 tap6 vdd vdd pmos_rvt nfin=2 l=20n $ small equal load on every tap
Nfirst6n first6 tap6 vss vss nmos_rvt nfin=2 l=20n $ small equal load on every tap
Nsecond6p buffered6 first6 vdd vdd pmos_rvt nfin=3 l=20n $ squares the slow tap edge
Nsecond6n buffered6 first6 vss vss nmos_rvt nfin=3 l=20n $ squares the slow tap edge
Cfirst6 first6 vss {0.15f*cfac}
Cbuffered6 buffered6 vss {0.15f*cfac}
Nfirst7p first7 tap7 vdd vdd pmos_rvt nfin=2 l=20n $ small equal load on every tap
Nfirst7n first7 tap7 vss vss nmos_rvt nfin=2 l=20n $ small equal load on every tap
Nsecond7p buffered7 first7 vdd vdd pmos_rvt nfin=3 l=20n $ squares the slow tap edge
Nsecond7n buffered7 first7 vss vss nmos_rvt nfin=3 l=20n $ squares the slow tap edge
Cfirst7 first7 vss {0.15f*cfac}
Cbuffered7 buffered7 vss {0.15f*cfac}
Nfirst8p first8 tap8 vdd vdd pmos_rvt nfin=2 l=20n $ small equal load on every tap
Nfirst8n first8 tap8 vss vss nmos_rvt nfin=2 l=20n $ small equal load on every tap
Nsecond8p buffered8 first8 vdd vdd pmos_rvt nfin=3 l=20n $ squares the slow tap edge
Nsecond8n buffered8 first8 vss vss nmos_rvt nfin=3 l=20n $ squares the slow tap edge
Cfirst8 first8 vss {0.15f*cfac}
Cbuffered8 buffered8 vss {0.15f*cfac}
* Clock driver on buffered tap 0
Nclockbp clockb buffered0 vdd vdd pmos_rvt nfin=8 l=20n $ drives nine flops and the clock inverter
Nclockbn clockb buffered0 vss vss nmos_rvt nfin=8 l=20n $ drives nine flops and the clock inverter
Nclockp clock clockb vdd vdd pmos_rvt nfin=8 l=20n $ drives nine flops
Nclockn clock clockb vss vss nmos_rvt nfin=8 l=20n $ drives nine flops
Cclockb clockb vss {0.15f*cfac}
Cclock clock vss {0.15f*cfac}
* Tap 0 dummy flop
Ninput0n master0 clockb buffered0 vss nmos_rvt nfin=1 l=20n $ master open while the clock is low
Ninput0p master0 clock buffered0 vdd pmos_rvt nfin=1 l=20n $ master open while the clock is low
Nmaster0p masterb0 master0 vdd vdd pmos_rvt nfin=1 l=20n $ master latch
Nmaster0n masterb0 master0 vss vss nmos_rvt nfin=1 l=20n $ master latch
Nmasterfeed0p masterfeed0 masterb0 vdd vdd pmos_rvt nfin=1 l=20n $ master feedback
Nmasterfeed0n masterfeed0 masterb0 vss vss nmos_rvt nfin=1 l=20n $ master feedback
Nmasterhold0n master0 clock masterfeed0 vss nmos_rvt nfin=1 l=20n $ master holds while the clock is high
Nmasterhold0p master0 clockb masterfeed0 vdd pmos_rvt nfin=1 l=20n $ master holds while the clock is high
Ntransfer0n slave0 clock masterb0 vss nmos_rvt nfin=1 l=20n $ slave open while the clock is high
Ntransfer0p slave0 clockb masterb0 vdd pmos_rvt nfin=1 l=20n $ slave open while the clock is high
Nslave0p slaveb0 slave0 vdd vdd pmos_rvt nfin=1 l=20n $ slave latch
Nslave0n slaveb0 slave0 vss vss nmos_rvt nfin=1 l=20n $ slave latch
Nslavefeed0p slavefeed0 slaveb0 vdd vdd pmos_rvt nfin=1 l=20n $ slave feedback
Nslavefeed0n slavefeed0 slaveb0 vss vss nmos_rvt nfin=1 l=20n $ slave feedback
Nslavehold0n slave0 clockb slavefeed0 vss nmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Nslavehold0p slave0 clock slavefeed0 vdd pmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Noutput0p spare0 slave0 vdd vdd pmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Noutput0n spare0 slave0 vss vss nmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Cmaster0 master0 vss {0.15f*cfac}
Cmasterb0 masterb0 vss {0.15f*cfac}
Cmasterfeed0 masterfeed0 vss {0.15f*cfac}
Cslave0 slave0 vss {0.15f*cfac}
Cslaveb0 slaveb0 vss {0.15f*cfac}
Cslavefeed0 slavefeed0 vss {0.15f*cfac}
Cspare0 spare0 vss {0.15f*cfac}
* Tap 1 flop
Ninput1n master1 clockb buffered1 vss nmos_rvt nfin=1 l=20n $ master open while the clock is low
Ninput1p master1 clock buffered1 vdd pmos_rvt nfin=1 l=20n $ master open while the clock is low
Nmaster1p masterb1 master1 vdd vdd pmos_rvt nfin=1 l=20n $ master latch
Nmaster1n masterb1 master1 vss vss nmos_rvt nfin=1 l=20n $ master latch
Nmasterfeed1p masterfeed1 masterb1 vdd vdd pmos_rvt nfin=1 l=20n $ master feedback
Nmasterfeed1n masterfeed1 masterb1 vss vss nmos_rvt nfin=1 l=20n $ master feedback
Nmasterhold1n master1 clock masterfeed1 vss nmos_rvt nfin=1 l=20n $ master holds while the clock is high
Nmasterhold1p master1 clockb masterfeed1 vdd pmos_rvt nfin=1 l=20n $ master holds while the clock is high
Ntransfer1n slave1 clock masterb1 vss nmos_rvt nfin=1 l=20n $ slave open while the clock is high
Ntransfer1p slave1 clockb masterb1 vdd pmos_rvt nfin=1 l=20n $ slave open while the clock is high
Nslave1p slaveb1 slave1 vdd vdd pmos_rvt nfin=1 l=20n $ slave latch
Nslave1n slaveb1 slave1 vss vss nmos_rvt nfin=1 l=20n $ slave latch
Nslavefeed1p slavefeed1 slaveb1 vdd vdd pmos_rvt nfin=1 l=20n $ slave feedback
Nslavefeed1n slavefeed1 slaveb1 vss vss nmos_rvt nfin=1 l=20n $ slave feedback
Nslavehold1n slave1 clockb slavefeed1 vss nmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Nslavehold1p slave1 clock slavefeed1 vdd pmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Noutput1p word0 slave1 vdd vdd pmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Noutput1n word0 slave1 vss vss nmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Cmaster1 master1 vss {0.15f*cfac}
Cmasterb1 masterb1 vss {0.15f*cfac}
Cmasterfeed1 masterfeed1 vss {0.15f*cfac}
Cslave1 slave1 vss {0.15f*cfac}
Cslaveb1 slaveb1 vss {0.15f*cfac}
Cslavefeed1 slavefeed1 vss {0.15f*cfac}
* Tap 2 flop
Ninput2n master2 clockb buffered2 vss nmos_rvt nfin=1 l=20n $ master open while the clock is low
Ninput2p master2 clock buffered2 vdd pmos_rvt nfin=1 l=20n $ master open while the clock is low
Nmaster2p masterb2 master2 vdd vdd pmos_rvt nfin=1 l=20n $ master latch
Nmaster2n masterb2 master2 vss vss nmos_rvt nfin=1 l=20n $ master latch
Nmasterfeed2p masterfeed2 masterb2 vdd vdd pmos_rvt nfin=1 l=20n $ master feedback
Nmasterfeed2n masterfeed2 masterb2 vss vss nmos_rvt nfin=1 l=20n $ master feedback
Nmasterhold2n master2 clock masterfeed2 vss nmos_rvt nfin=1 l=20n $ master holds while the clock is high
Nmasterhold2p master2 clockb masterfeed2 vdd pmos_rvt nfin=1 l=20n $ master holds while the clock is high
Ntransfer2n slave2 clock masterb2 vss nmos_rvt nfin=1 l=20n $ slave open while the clock is high
Ntransfer2p slave2 clockb masterb2 vdd pmos_rvt nfin=1 l=20n $ slave open while the clock is high
Nslave2p slaveb2 slave2 vdd vdd pmos_rvt nfin=1 l=20n $ slave latch
Nslave2n slaveb2 slave2 vss vss nmos_rvt nfin=1 l=20n $ slave latch
Nslavefeed2p slavefeed2 slaveb2 vdd vdd pmos_rvt nfin=1 l=20n $ slave feedback
Nslavefeed2n slavefeed2 slaveb2 vss vss nmos_rvt nfin=1 l=20n $ slave feedback
Nslavehold2n slave2 clockb slavefeed2 vss nmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Nslavehold2p slave2 clock slavefeed2 vdd pmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Noutput2p word1 slave2 vdd vdd pmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Noutput2n word1 slave2 vss vss nmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Cmaster2 master2 vss {0.15f*cfac}
Cmasterb2 masterb2 vss {0.15f*cfac}
Cmasterfeed2 masterfeed2 vss {0.15f*cfac}
Cslave2 slave2 vss {0.15f*cfac}
Cslaveb2 slaveb2 vss {0.15f*cfac}
Cslavefeed2 slavefeed2 vss {0.15f*cfac}
* Tap 3 flop
Ninput3n master3 clockb buffered3 vss nmos_rvt nfin=1 l=20n $ master open while the clock is low
Ninput3p master3 clock buffered3 vdd pmos_rvt nfin=1 l=20n $ master open while the clock is low
Nmaster3p masterb3 master3 vdd vdd pmos_rvt nfin=1 l=20n $ master latch
Nmaster3n masterb3 master3 vss vss nmos_rvt nfin=1 l=20n $ master latch
Nmasterfeed3p masterfeed3 masterb3 vdd vdd pmos_rvt nfin=1 l=20n $ master feedback
Nmasterfeed3n masterfeed3 masterb3 vss vss nmos_rvt nfin=1 l=20n $ master feedback
Nmasterhold3n master3 clock masterfeed3 vss nmos_rvt nfin=1 l=20n $ master holds while the clock is high
Nmasterhold3p master3 clockb masterfeed3 vdd pmos_rvt nfin=1 l=20n $ master holds while the clock is high
Ntransfer3n slave3 clock masterb3 vss nmos_rvt nfin=1 l=20n $ slave open while the clock is high
Ntransfer3p slave3 clockb masterb3 vdd pmos_rvt nfin=1 l=20n $ slave open while the clock is high
Nslave3p slaveb3 slave3 vdd vdd pmos_rvt nfin=1 l=20n $ slave latch
Nslave3n slaveb3 slave3 vss vss nmos_rvt nfin=1 l=20n $ slave latch
Nslavefeed3p slavefeed3 slaveb3 vdd vdd pmos_rvt nfin=1 l=20n $ slave feedback
Nslavefeed3n slavefeed3 slaveb3 vss vss nmos_rvt nfin=1 l=20n $ slave feedback
Nslavehold3n slave3 clockb slavefeed3 vss nmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Nslavehold3p slave3 clock slavefeed3 vdd pmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Noutput3p word2 slave3 vdd vdd pmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Noutput3n word2 slave3 vss vss nmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Cmaster3 master3 vss {0.15f*cfac}
Cmasterb3 masterb3 vss {0.15f*cfac}
Cmasterfeed3 masterfeed3 vss {0.15f*cfac}
Cslave3 slave3 vss {0.15f*cfac}
Cslaveb3 slaveb3 vss {0.15f*cfac}
Cslavefeed3 slavefeed3 vss {0.15f*cfac}
* Tap 4 dummy flop
Ninput4n master4 clockb buffered4 vss nmos_rvt nfin=1 l=20n $ master open while the clock is low
Ninput4p master4 clock buffered4 vdd pmos_rvt nfin=1 l=20n $ master open while the clock is low
Nmaster4p masterb4 master4 vdd vdd pmos_rvt nfin=1 l=20n $ master latch
Nmaster4n masterb4 master4 vss vss nmos_rvt nfin=1 l=20n $ master latch
Nmasterfeed4p masterfeed4 masterb4 vdd vdd pmos_rvt nfin=1 l=20n $ master feedback
Nmasterfeed4n masterfeed4 masterb4 vss vss nmos_rvt nfin=1 l=20n $ master feedback
Nmasterhold4n master4 clock masterfeed4 vss nmos_rvt nfin=1 l=20n $ master holds while the clock is high
Nmasterhold4p master4 clockb masterfeed4 vdd pmos_rvt nfin=1 l=20n $ master holds while the clock is high
Ntransfer4n slave4 clock masterb4 vss nmos_rvt nfin=1 l=20n $ slave open while the clock is high
Ntransfer4p slave4 clockb masterb4 vdd pmos_rvt nfin=1 l=20n $ slave open while the clock is high
Nslave4p slaveb4 slave4 vdd vdd pmos_rvt nfin=1 l=20n $ slave latch
Nslave4n slaveb4 slave4 vss vss nmos_rvt nfin=1 l=20n $ slave latch
Nslavefeed4p slavefeed4 slaveb4 vdd vdd pmos_rvt nfin=1 l=20n $ slave feedback
Nslavefeed4n slavefeed4 slaveb4 vss vss nmos_rvt nfin=1 l=20n $ slave feedback
Nslavehold4n slave4 clockb slavefeed4 vss nmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Nslavehold4p slave4 clock slavefeed4 vdd pmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Noutput4p spare4 slave4 vdd vdd pmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Noutput4n spare4 slave4 vss vss nmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Cmaster4 master4 vss {0.15f*cfac}
Cmasterb4 masterb4 vss {0.15f*cfac}
Cmasterfeed4 masterfeed4 vss {0.15f*cfac}
Cslave4 slave4 vss {0.15f*cfac}
Cslaveb4 slaveb4 vss {0.15f*cfac}
Cslavefeed4 slavefeed4 vss {0.15f*cfac}
Cspare4 spare4 vss {0.15f*cfac}
* Tap 5 flop
Ninput5n master5 clockb buffered5 vss nmos_rvt nfin=1 l=20n $ master open while the clock is low
Ninput5p master5 clock buffered5 vdd pmos_rvt nfin=1 l=20n $ master open while the clock is low
Nmaster5p masterb5 master5 vdd vdd pmos_rvt nfin=1 l=20n $ master latch
Nmaster5n masterb5 master5 vss vss nmos_rvt nfin=1 l=20n $ master latch
Nmasterfeed5p masterfeed5 masterb5 vdd vdd pmos_rvt nfin=1 l=20n $ master feedback
Nmasterfeed5n masterfeed5 masterb5 vss vss nmos_rvt nfin=1 l=20n $ master feedback
Nmasterhold5n master5 clock masterfeed5 vss nmos_rvt nfin=1 l=20n $ master holds while the clock is high
Nmasterhold5p master5 clockb masterfeed5 vdd pmos_rvt nfin=1 l=20n $ master holds while the clock is high
Ntransfer5n slave5 clock masterb5 vss nmos_rvt nfin=1 l=20n $ slave open while the clock is high
Ntransfer5p slave5 clockb masterb5 vdd pmos_rvt nfin=1 l=20n $ slave open while the clock is high
Nslave5p slaveb5 slave5 vdd vdd pmos_rvt nfin=1 l=20n $ slave latch
Nslave5n slaveb5 slave5 vss vss nmos_rvt nfin=1 l=20n $ slave latch
Nslavefeed5p slavefeed5 slaveb5 vdd vdd pmos_rvt nfin=1 l=20n $ slave feedback
Nslavefeed5n slavefeed5 slaveb5 vss vss nmos_rvt nfin=1 l=20n $ slave feedback
Nslavehold5n slave5 clockb slavefeed5 vss nmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Nslavehold5p slave5 clock slavefeed5 vdd pmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Noutput5p word3 slave5 vdd vdd pmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Noutput5n word3 slave5 vss vss nmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Cmaster5 master5 vss {0.15f*cfac}
Cmasterb5 masterb5 vss {0.15f*cfac}
Cmasterfeed5 masterfeed5 vss {0.15f*cfac}
Cslave5 slave5 vss {0.15f*cfac}
Cslaveb5 slaveb5 vss {0.15f*cfac}
Cslavefeed5 slavefeed5 vss {0.15f*cfac}
* Tap 6 flop
Ninput6n master6 clockb buffered6 vss nmos_rvt nfin=1 l=20n $ master open while the clock is low
Ninput6p master6 clock buffered6 vdd pmos_rvt nfin=1 l=20n $ master open while the clock is low
Nmaster6p masterb6 master6 vdd vdd pmos_rvt nfin=1 l=20n $ master latch
Nmaster6n masterb6 master6 vss vss nmos_rvt nfin=1 l=20n $ master latch
Nmasterfeed6p masterfeed6 masterb6 vdd vdd pmos_rvt nfin=1 l=20n $ master feedback
Nmasterfeed6n masterfeed6 masterb6 vss vss nmos_rvt nfin=1 l=20n $ master feedback
Nmasterhold6n master6 clock masterfeed6 vss nmos_rvt nfin=1 l=20n $ master holds while the clock is high
Nmasterhold6p master6 clockb masterfeed6 vdd pmos_rvt nfin=1 l=20n $ master holds while the clock is high
Ntransfer6n slave6 clock masterb6 vss nmos_rvt nfin=1 l=20n $ slave open while the clock is high
Ntransfer6p slave6 clockb masterb6 vdd pmos_rvt nfin=1 l=20n $ slave open while the clock is high
Nslave6p slaveb6 slave6 vdd vdd pmos_rvt nfin=1 l=20n $ slave latch
Nslave6n slaveb6 slave6 vss vss nmos_rvt nfin=1 l=20n $ slave latch
Nslavefeed6p slavefeed6 slaveb6 vdd vdd pmos_rvt nfin=1 l=20n $ slave feedback
Nslavefeed6n slavefeed6 slaveb6 vss vss nmos_rvt nfin=1 l=20n $ slave feedback
Nslavehold6n slave6 clockb slavefeed6 vss nmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Nslavehold6p slave6 clock slavefeed6 vdd pmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Noutput6p word4 slave6 vdd vdd pmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Noutput6n word4 slave6 vss vss nmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Cmaster6 master6 vss {0.15f*cfac}
Cmasterb6 masterb6 vss {0.15f*cfac}
Cmasterfeed6 masterfeed6 vss {0.15f*cfac}
Cslave6 slave6 vss {0.15f*cfac}
Cslaveb6 slaveb6 vss {0.15f*cfac}
Cslavefeed6 slavefeed6 vss {0.15f*cfac}
* Tap 7 flop
Ninput7n master7 clockb buffered7 vss nmos_rvt nfin=1 l=20n $ master open while the clock is low
Ninput7p master7 clock buffered7 vdd pmos_rvt nfin=1 l=20n $ master open while the clock is low
Nmaster7p masterb7 master7 vdd vdd pmos_rvt nfin=1 l=20n $ master latch
Nmaster7n masterb7 master7 vss vss nmos_rvt nfin=1 l=20n $ master latch
Nmasterfeed7p masterfeed7 masterb7 vdd vdd pmos_rvt nfin=1 l=20n $ master feedback
Nmasterfeed7n masterfeed7 masterb7 vss vss nmos_rvt nfin=1 l=20n $ master feedback
Nmasterhold7n master7 clock masterfeed7 vss nmos_rvt nfin=1 l=20n $ master holds while the clock is high
Nmasterhold7p master7 clockb masterfeed7 vdd pmos_rvt nfin=1 l=20n $ master holds while the clock is high
Ntransfer7n slave7 clock masterb7 vss nmos_rvt nfin=1 l=20n $ slave open while the clock is high
Ntransfer7p slave7 clockb masterb7 vdd pmos_rvt nfin=1 l=20n $ slave open while the clock is high
Nslave7p slaveb7 slave7 vdd vdd pmos_rvt nfin=1 l=20n $ slave latch
Nslave7n slaveb7 slave7 vss vss nmos_rvt nfin=1 l=20n $ slave latch
Nslavefeed7p slavefeed7 slaveb7 vdd vdd pmos_rvt nfin=1 l=20n $ slave feedback
Nslavefeed7n slavefeed7 slaveb7 vss vss nmos_rvt nfin=1 l=20n $ slave feedback
Nslavehold7n slave7 clockb slavefeed7 vss nmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Nslavehold7p slave7 clock slavefeed7 vdd pmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Noutput7p word5 slave7 vdd vdd pmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Noutput7n word5 slave7 vss vss nmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Cmaster7 master7 vss {0.15f*cfac}
Cmasterb7 masterb7 vss {0.15f*cfac}
Cmasterfeed7 masterfeed7 vss {0.15f*cfac}
Cslave7 slave7 vss {0.15f*cfac}
Cslaveb7 slaveb7 vss {0.15f*cfac}
Cslavefeed7 slavefeed7 vss {0.15f*cfac}
* Tap 8 flop
Ninput8n master8 clockb buffered8 vss nmos_rvt nfin=1 l=20n $ master open while the clock is low
Ninput8p master8 clock buffered8 vdd pmos_rvt nfin=1 l=20n $ master open while the clock is low
Nmaster8p masterb8 master8 vdd vdd pmos_rvt nfin=1 l=20n $ master latch
Nmaster8n masterb8 master8 vss vss nmos_rvt nfin=1 l=20n $ master latch
Nmasterfeed8p masterfeed8 masterb8 vdd vdd pmos_rvt nfin=1 l=20n $ master feedback
Nmasterfeed8n masterfeed8 masterb8 vss vss nmos_rvt nfin=1 l=20n $ master feedback
Nmasterhold8n master8 clock masterfeed8 vss nmos_rvt nfin=1 l=20n $ master holds while the clock is high
Nmasterhold8p master8 clockb masterfeed8 vdd pmos_rvt nfin=1 l=20n $ master holds while the clock is high
Ntransfer8n slave8 clock masterb8 vss nmos_rvt nfin=1 l=20n $ slave open while the clock is high
Ntransfer8p slave8 clockb masterb8 vdd pmos_rvt nfin=1 l=20n $ slave open while the clock is high
Nslave8p slaveb8 slave8 vdd vdd pmos_rvt nfin=1 l=20n $ slave latch
Nslave8n slaveb8 slave8 vss vss nmos_rvt nfin=1 l=20n $ slave latch
Nslavefeed8p slavefeed8 slaveb8 vdd vdd pmos_rvt nfin=1 l=20n $ slave feedback
Nslavefeed8n slavefeed8 slaveb8 vss vss nmos_rvt nfin=1 l=20n $ slave feedback
Nslavehold8n slave8 clockb slavefeed8 vss nmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Nslavehold8p slave8 clock slavefeed8 vdd pmos_rvt nfin=1 l=20n $ slave holds while the clock is low
Noutput8p early slave8 vdd vdd pmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Noutput8n early slave8 vss vss nmos_rvt nfin=2 l=20n $ drives the output wire, apart from the latch
Cmaster8 master8 vss {0.15f*cfac}
Cmasterb8 masterb8 vss {0.15f*cfac}
Cmasterfeed8 masterfeed8 vss {0.15f*cfac}
Cslave8 slave8 vss {0.15f*cfac}
Cslaveb8 slaveb8 vss {0.15f*cfac}
Cslavefeed8 slavefeed8 vss {0.15f*cfac}
.ends fld
