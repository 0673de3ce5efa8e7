************************************************************************************
* luavel_channel.spice   stand-in for the board channel
************************************************************************************
.subckt luavel_channel txp txn padp padn
* --- AC caps
Cacp txp p0 100n
Cacn txn n0 100n

* --- positive side
* a 1 ns LC ladder of 50 ohm, then two RC sections for roughly 14 dB of loss at 1 GHz
Lp0 p0 p1 5n
Cp0 p1 0 2p
Lp1 p1 p2 5n
Cp1 p2 0 2p
Lp2 p2 p3 5n
Cp2 p3 0 2p
Lp3 p3 p4 5n
Cp3 p4 0 2p
Lp4 p4 p5 5n
Cp4 p5 0 2p
Lp5 p5 p6 5n
Cp5 p6 0 2p
Lp6 p6 p7 5n
Cp6 p7 0 2p
Lp7 p7 p8 5n
Cp7 p8 0 2p
Lp8 p8 p9 5n
Cp8 p9 0 2p
Lp9 p9 p10 5n
Cp9 p10 0 2p
R1p p10 pc 25
C1p pc 0 2.2p
R2p pc padp 25
C2p padp 0 2.2p

* --- negative side
Ln0 n0 n1 5n
Cn0 n1 0 2p
Ln1 n1 n2 5n
Cn1 n2 0 2p
Ln2 n2 n3 5n
Cn2 n3 0 2p
Ln3 n3 n4 5n
Cn3 n4 0 2p
Ln4 n4 n5 5n
Cn4 n5 0 2p
Ln5 n5 n6 5n
Cn5 n6 0 2p
Ln6 n6 n7 5n
Cn6 n7 0 2p
Ln7 n7 n8 5n
Cn7 n8 0 2p
Ln8 n8 n9 5n
Cn8 n9 0 2p
Ln9 n9 n10 5n
Cn9 n10 0 2p
R1n n10 nc 25
C1n nc 0 2.2p
R2n nc padn 25
C2n padn 0 2.2p
.ends luavel_channel
