* Host channel, three coupled pairs

* One ladder cell of a 50 ohm conductor, about 4.5 ps. The skin branches
* (R parallel L) fit R = rs*sqrt(f/8G) and the dielectric branches (R series C)
* fit G = gd*(f/8G), by least squares from 30 MHz to 30 GHz. The branches hold
* most of the cell's L and C, so L0 and C0 are only what is left for the best
* match from 1 to 16 GHz.
.subckt chan_cell a b rdc=0.2 rs=4.58 gd=1.85m
.param tpi=6.283185

* series conductor
L0 a n1 130p
R0 n1 n2 {rdc}
Rs1 n2 n3 {0.2099*rs}
Ls1 n2 n3 {0.2099*rs/(tpi*0.1g)}
Rs2 n3 n4 {0.1569*rs}
Ls2 n3 n4 {0.1569*rs/(tpi*0.9g)}
Rs3 n4 n5 {0.3633*rs}
Ls3 n4 n5 {0.3633*rs/(tpi*2.7g)}
Rs4 n5 n6 {0.3499*rs}
Ls4 n5 n6 {0.3499*rs/(tpi*8.1g)}
Rs5 n6 n7 {1.2737*rs}
Ls5 n6 n7 {1.2737*rs/(tpi*24.3g)}
Rs6 n7 b {0.6965*rs}
Ls6 n7 b {0.6965*rs/(tpi*72.9g)}

* shunt dielectric
C0 b 0 15f
Rd1 b d1 {1/(0.2078*gd)}
Cd1 d1 0 {0.2078*gd/(tpi*0.9g)}
Rd2 b d2 {1/(1.1752*gd)}
Cd2 d2 0 {1.1752*gd/(tpi*8.1g)}
Rd3 b d3 {1/(0.4675*gd)}
Cd3 d3 0 {0.4675*gd/(tpi*24.3g)}
Rd4 b d4 {1/(15.3099*gd)}
Cd4 d4 0 {15.3099*gd/(tpi*72.9g)}
.ends

* One conductor: lossy ladder, then the bulk delay in a lossless line
.subckt chan_line a b
X1 a m1 chan_cell
X2 m1 m2 chan_cell
X3 m2 m3 chan_cell
X4 m3 m4 chan_cell
X5 m4 m5 chan_cell
X6 m5 m6 chan_cell
X7 m6 m7 chan_cell
X8 m7 m8 chan_cell
X9 m8 m9 chan_cell
X10 m9 m10 chan_cell
X11 m10 m11 chan_cell
X12 m11 m12 chan_cell
X13 m12 m13 chan_cell
X14 m13 m14 chan_cell
X15 m14 m15 chan_cell
X16 m15 m16 chan_cell
T1 m16 0 b 0 z0=50 td=150p rel=10
.ends

* One connector slice, 8 ps on each of six conductors. Six slices with kl=0.286
* give a 30 mV far-end peak on the victim when both neighbours step 600 mV
* together.
.subckt chan_conn_slice a1p a1n avp avn a2p a2n b1p b1n bvp bvn b2p b2n kl=0.286 cm=8f
L1p a1p b1p 400p
L1n a1n b1n 400p
Lvp avp bvp 400p
Lvn avn bvn 400p
L2p a2p b2p 400p
L2n a2n b2n 400p
C1p b1p 0 160f
C1n b1n 0 160f
Cvp bvp 0 160f
Cvn bvn 0 160f
C2p b2p 0 160f
C2n b2n 0 160f

* couple inner neighbour conductors to the victim
K1 L1n Lvp {kl}
K2 Lvn L2p {kl}
Cm1 b1n bvp {cm}
Cm2 bvn b2p {cm}
.ends

.subckt channel t1p t1n tvp tvn t2p t2n r1p r1n rvp rvn r2p r2n

* stripline
X1p t1p l1p chan_line
X1n t1n l1n chan_line
Xvp tvp lvp chan_line
Xvn tvn lvn chan_line
X2p t2p l2p chan_line
X2n t2n l2n chan_line

* module connector
Xc1 l1p l1n lvp lvn l2p l2n c11p c11n c1vp c1vn c12p c12n chan_conn_slice
Xc2 c11p c11n c1vp c1vn c12p c12n c21p c21n c2vp c2vn c22p c22n chan_conn_slice
Xc3 c21p c21n c2vp c2vn c22p c22n c31p c31n c3vp c3vn c32p c32n chan_conn_slice
Xc4 c31p c31n c3vp c3vn c32p c32n c41p c41n c4vp c4vn c42p c42n chan_conn_slice
Xc5 c41p c41n c4vp c4vn c42p c42n c51p c51n c5vp c5vn c52p c52n chan_conn_slice
Xc6 c51p c51n c5vp c5vn c52p c52n c61p c61n c6vp c6vn c62p c62n chan_conn_slice

* AC coupling in the module
Cac1p c61p r1p 100n
Cac1n c61n r1n 100n
Cacvp c6vp rvp 100n
Cacvn c6vn rvn 100n
Cac2p c62p r2p 100n
Cac2n c62n r2n 100n
.ends
