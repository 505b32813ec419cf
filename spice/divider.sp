.subckt divider vdd vss ck p3 p2 p1 p0 carry restart ref div_o

* TSPC FLOPS
* Each flop samples f on the rising clock and drives qb = not f. A high rst
* holds y low with its precharge cut, so qb is held high whatever the clock does.
* The clock PMOS sits next to x, so an input that falls while the clock is
* high cannot share charge onto x. Junction areas are w x 0.34 um, the kit's
* single-finger drain.
* Sizes scale with wn: PMOS at twice the NMOS for the mobility ratio, and the
* y pull-down at twice the output pull-down so that y falls before the output
* stack conducts, which keeps the qb dip at the rising clock small.

.subckt tspc_nand vdd vss ck a b qb rst wn=0.8u
* f = a and b
xp2 n1 a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xp3 n1 b vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xp1 x ck n1 vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn1 x a n2 vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xn2 n2 b vss vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xp4 n3 rst vdd vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xp5 y ck n3 vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xn3 y x n4 vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn4 n4 ck vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn5 y rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp6 qb y vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn6 qb y n5 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn7 n5 ck vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
cx x vss 0.2f $ wire
cy y vss 0.2f $ wire
cq qb vss 0.3f $ wire
.ends tspc_nand

.subckt tspc_oai vdd vss ck a b c qb rst wn=0.8u
* f = a and (b or c)
xp2 n1 a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xp3 n6 b vdd vdd sg13_lv_pmos w={4*wn} l=0.13u ng=1 as={4*wn*0.34u} ad={4*wn*0.34u} ps={8*wn+0.68u} pd={8*wn+0.68u}
xp7 n1 c n6 vdd sg13_lv_pmos w={4*wn} l=0.13u ng=1 as={4*wn*0.34u} ad={4*wn*0.34u} ps={8*wn+0.68u} pd={8*wn+0.68u}
xp1 x ck n1 vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xn1 x a n2 vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xn2 n2 b vss vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xn8 n2 c vss vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xp4 n3 rst vdd vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xp5 y ck n3 vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xn3 y x n4 vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn4 n4 ck vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn5 y rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp6 qb y vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn6 qb y n5 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn7 n5 ck vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
cx x vss 0.2f $ wire
cy y vss 0.2f $ wire
cq qb vss 0.3f $ wire
.ends tspc_oai

.subckt tspc_buf vdd vss ck d qb rst wn=0.8u
* f = d
xp2 n1 d vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xp1 x ck n1 vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn1 x d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xp4 n3 rst vdd vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xp5 y ck n3 vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xn3 y x n4 vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn4 n4 ck vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn5 y rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp6 qb y vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn6 qb y n5 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn7 n5 ck vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
cx x vss 0.2f $ wire
cy y vss 0.2f $ wire
cq qb vss 0.3f $ wire
.ends tspc_buf

* RETIMING FLOP
* As tspc_buf, with an output stage of its own width wo for the rising
* div_o edge: qb falls through xn6 and xn7, so they and the y pull-down
* (kept at twice the output stack) scale with wo. xp6 only sets the falling
* div_o edge, which nothing times closely, so it stays at 2 wn.

.subckt tspc_buf_out vdd vss ck d qb rst wn=0.8u wo=1.6u
xp2 n1 d vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xp1 x ck n1 vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn1 x d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xp4 n3 rst vdd vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xp5 y ck n3 vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xn3 y x n4 vss sg13_lv_nmos w={2*wo} l=0.13u ng=1 as={2*wo*0.34u} ad={2*wo*0.34u} ps={4*wo+0.68u} pd={4*wo+0.68u}
xn4 n4 ck vss vss sg13_lv_nmos w={2*wo} l=0.13u ng=1 as={2*wo*0.34u} ad={2*wo*0.34u} ps={4*wo+0.68u} pd={4*wo+0.68u}
xn5 y rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp6 qb y vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn6 qb y n5 vss sg13_lv_nmos w={wo} l=0.13u ng=1 as={wo*0.34u} ad={wo*0.34u} ps={2*wo+0.68u} pd={2*wo+0.68u}
xn7 n5 ck vss vss sg13_lv_nmos w={wo} l=0.13u ng=1 as={wo*0.34u} ad={wo*0.34u} ps={2*wo+0.68u} pd={2*wo+0.68u}
cx x vss 0.2f $ wire
cy y vss 0.2f $ wire
cq qb vss 0.3f $ wire
.ends tspc_buf_out

* LOADABLE TSPC FLOPS
* As tspc_oai and tspc_buf, with a second hold input: a high st holds qb low.
* st pulls x low, so that y is never evaluated low, stb pulls y high whatever
* the clock, and st then holds qb low with no device against it. Minimum
* devices hold static nodes, except the x pull-down, which must beat the
* data stack while the clock is low (x stays under 0.2 V).

.subckt tspc_oai_load vdd vss ck a b c qb rst st stb wn=0.8u
xp2 n1 a vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xp3 n6 b vdd vdd sg13_lv_pmos w={4*wn} l=0.13u ng=1 as={4*wn*0.34u} ad={4*wn*0.34u} ps={8*wn+0.68u} pd={8*wn+0.68u}
xp7 n1 c n6 vdd sg13_lv_pmos w={4*wn} l=0.13u ng=1 as={4*wn*0.34u} ad={4*wn*0.34u} ps={8*wn+0.68u} pd={8*wn+0.68u}
xp1 x ck n1 vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xn1 x a n2 vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xn2 n2 b vss vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xn8 n2 c vss vss sg13_lv_nmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xp4 n3 rst vdd vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xp5 y ck n3 vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xn3 y x n4 vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn4 n4 ck vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn5 y rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp6 qb y vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn6 qb y n5 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn7 n5 ck vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xs1 x st vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u} $ against xp2 and xp1 in series
xs2 y stb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3 qb st vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cx x vss 0.2f $ wire
cy y vss 0.2f $ wire
cq qb vss 0.3f $ wire
.ends tspc_oai_load

.subckt tspc_buf_load vdd vss ck d qb rst st stb wn=0.8u
xp2 n1 d vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xp1 x ck n1 vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn1 x d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xp4 n3 rst vdd vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xp5 y ck n3 vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xn3 y x n4 vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn4 n4 ck vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn5 y rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp6 qb y vdd vdd sg13_lv_pmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn6 qb y n5 vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn7 n5 ck vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xs1 x st vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u} $ against xp2 and xp1 in series
xs2 y stb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3 qb st vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cx x vss 0.2f $ wire
cy y vss 0.2f $ wire
cq qb vss 0.3f $ wire
.ends tspc_buf_load

* STATIC GATES

.subckt inv vdd vss a y wn=0.5u
xp y a vdd vdd sg13_lv_pmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends inv

* Skewed for a fast rising output: wp set apart from wn.
.subckt invr vdd vss a y wn=0.5u wp=1.5u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends invr

.subckt nor2 vdd vss a b y wn=0.5u
xp1 n1 a vdd vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xp2 y b n1 vdd sg13_lv_pmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xn1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xn2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends nor2

.subckt nand2 vdd vss a b y wn=0.5u
xp1 y a vdd vdd sg13_lv_pmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xp2 y b vdd vdd sg13_lv_pmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xn1 y a n1 vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
xn2 n1 b vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 as={2*wn*0.34u} ad={2*wn*0.34u} ps={4*wn+0.68u} pd={4*wn+0.68u}
.ends nand2

* Three NMOS in series, each three times wn.
.subckt nand3 vdd vss a b c y wn=0.5u
xp1 y a vdd vdd sg13_lv_pmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xp2 y b vdd vdd sg13_lv_pmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xp3 y c vdd vdd sg13_lv_pmos w={1.5*wn} l=0.13u ng=1 as={1.5*wn*0.34u} ad={1.5*wn*0.34u} ps={3*wn+0.68u} pd={3*wn+0.68u}
xn1 y a n1 vss sg13_lv_nmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xn2 n1 b n2 vss sg13_lv_nmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
xn3 n2 c vss vss sg13_lv_nmos w={3*wn} l=0.13u ng=1 as={3*wn*0.34u} ad={3*wn*0.34u} ps={6*wn+0.68u} pd={6*wn+0.68u}
.ends nand3

* STATIC FLOPS
* Master-slave with transmission gates for the reference-rate registers.
* ck and ckb come from the register's shared clock driver. Minimum devices
* (0.3 um) because these run at 100 MHz, except the master inverter, which
* must write the slave within the one-ck div_o pulse (333 ps at 3 GHz).

.subckt dff vdd vss ck ckb d q qb
xtm1 d ckb m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtm2 d ck m1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xim1 m2 m1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xim2 m2 m1 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xfm1 m1 m2 n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfm2 n1 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfm3 m1 m2 n2 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xfm4 n2 ckb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xts1 m2 ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xts2 m2 ckb s vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xis1 q s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xis2 q s vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xfs1 s q n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfs2 n3 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfs3 s q n4 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xfs4 n4 ck vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
cm1 m1 vss 0.2f $ wire
cm2 m2 vss 0.2f $ wire
cs s vss 0.2f $ wire
* qb is buffered from q, so that no load hangs on the slave node
xob1 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xob2 qb q vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends dff

.subckt dffr vdd vss ck ckb d q qb rst rstb
* rst high gives q low
xtm1 d ckb m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtm2 d ck m1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xim1 m2 m1 n5 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xim3 n5 rstb vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xim2 m2 m1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xim4 m2 rstb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xfm1 m1 m2 n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfm2 n1 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfm3 m1 m2 n2 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xfm4 n2 ckb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xts1 m2 ck qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xts2 m2 ckb qb vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xis1 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xis3 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xis2 q qb n6 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xis4 n6 rst vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xfs1 qb q n3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfs2 n3 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfs3 qb q n4 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xfs4 n4 ck vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
cm1 m1 vss 0.2f $ wire
cm2 m2 vss 0.2f $ wire
.ends dffr

* CLOCK INPUT
* Two inverters keep the DCO's load near 2 fF; the second drives about
* 30 fF of flop clock gates (FO4 76 ps at tt, so FO3 here).
xck1 vdd vss ck ckb inv wn=1u
xck2 vdd vss ckb cki inv wn=3u
cckb ckb vss 0.4f $ wire
ccki cki vss 2f $ wire

* 2/3 CELLS
* Cell i clocks on q1 of cell i-1. q1 is high for one input period and low
* for one, or for two when q2, m and p are all high; m is the next cell's
* mod output and is read two input periods after q1 rises, which leaves a
* whole period of slack at 3 GHz. mod goes high for the input period after
* that read, once a division.

* CELL 0
* Widest cell, because it runs at ck and must reach 3 GHz at ss; the q1
* inverter drives cell 1's clock, about 9 fF.
xa0 vdd vss cki a0 b0 mpb0 a0 rsa0 sta0 stab0 tspc_oai_load wn=0.8u
xb0 vdd vss cki q10 b0 rst tspc_buf wn=0.5u
xm0 vdd vss cki m1 q20 mb0 rst tspc_nand wn=0.5u
xq10 vdd vss a0 q10 inv wn=1u
xq20 vdd vss b0 q20 inv wn=0.3u
xm0i vdd vss mb0 m0 inv wn=0.5u
xmp0 vdd vss m1 pr0 mpb0 nand2 wn=0.5u
ca0 a0 vss 0.4f $ wire
cb0 b0 vss 0.4f $ wire
cq10 q10 vss 1f $ wire
cq20 q20 vss 0.4f $ wire
cmb0 mb0 vss 0.4f $ wire
cm0 m0 vss 0.4f $ wire
cmpb0 mpb0 vss 0.4f $ wire

* CELL 1
* Half the input rate, so near 60% of cell 0.
xa1 vdd vss q10 a1 b1 mpb1 a1 rsa1 sta1 stab1 tspc_oai_load wn=0.5u
xb1 vdd vss q10 q11 b1 rst tspc_buf wn=0.3u
xm1 vdd vss q10 m2 q21 mb1 rst tspc_nand wn=0.3u
xq11 vdd vss a1 q11 inv wn=0.6u
xq21 vdd vss b1 q21 inv wn=0.3u
xm1i vdd vss mb1 m1 inv wn=0.4u
xmp1 vdd vss m2 pr1 mpb1 nand2 wn=0.3u
ca1 a1 vss 0.4f $ wire
cb1 b1 vss 0.4f $ wire
cq11 q11 vss 1f $ wire
cq21 q21 vss 0.4f $ wire
cmb1 mb1 vss 0.4f $ wire
cm1 m1 vss 1f $ wire
cmpb1 mpb1 vss 0.4f $ wire

* CELL 2
* A quarter of the input rate or less, so near the 0.3 um minimum we use.
xa2 vdd vss q11 a2 b2 mpb2 a2 rsa2 sta2 stab2 tspc_oai_load wn=0.3u
xb2 vdd vss q11 q12 b2 rst tspc_buf wn=0.3u
xm2 vdd vss q11 m3 q22 mb2 rst tspc_nand wn=0.3u
xq12 vdd vss a2 q12 inv wn=0.4u
xq22 vdd vss b2 q22 inv wn=0.3u
xm2i vdd vss mb2 m2 inv wn=0.3u
xmp2 vdd vss m3 pr2 mpb2 nand2 wn=0.3u
ca2 a2 vss 0.4f $ wire
cb2 b2 vss 0.4f $ wire
cq12 q12 vss 1f $ wire
cq22 q22 vss 0.4f $ wire
cmb2 mb2 vss 0.4f $ wire
cm2 m2 vss 1f $ wire
cmpb2 mpb2 vss 0.4f $ wire

* CELL 3
* The last cell's mod input is always high, so it reads p3 directly.
xa3 vdd vss q12 a3 b3 pb3 a3 rsa3 sta3 stab3 tspc_oai_load wn=0.3u
xb3 vdd vss q12 q13 b3 sta3 rsa3 rsab3 tspc_buf_load wn=0.3u
xm3 vdd vss q12 q23 mb3 rst tspc_buf wn=0.3u
xq13 vdd vss a3 q13 inv wn=0.3u
xq23 vdd vss b3 q23 inv wn=0.3u
xm3i vdd vss mb3 m3 inv wn=0.3u
ca3 a3 vss 0.4f $ wire
cb3 b3 vss 0.4f $ wire
cq13 q13 vss 0.4f $ wire
cq23 q23 vss 0.4f $ wire
cmb3 mb3 vss 0.4f $ wire
cm3 m3 vss 1f $ wire

* RETIMING
* m0 is high for one ck period once a division, so the flop on the
* next ck edge gives a one-period pulse tied to that edge.
* Only the rising div_o edge is timed, so the path from cki is sized for it:
* about 22 fF on div_o (the TDC input, the word register clock and 50 um of
* wire) behind a 5 um PMOS (13 fF of input, fan-out near 1.7), and rtb
* pulled down by a stack of two 2.4 um NMOS (as one 1.2 um, fan-out near 2.7
* into 16 fF). The NMOS stays at 1.5 u for the falling edge.
xrt vdd vss cki m0 rtb rst tspc_buf_out wn=0.8u wo=2.4u
xrt1 vdd vss rtb div_o invr wn=1.5u wp=5u
crtb rtb vss 0.4f $ wire
cdiv div_o vss 2f $ wire

* RESTART
* ref is the release clock, ref_d in the loop. hold1 samples restart on the
* falling ref edge, half a period after the controller changed it, and
* clears the carry flop. hold2 follows on the rising edge, loads p into the
* word register and holds the chain, so the word is static when the chain
* starts on the ref edge after the release.
xrefb vdd vss ref refb inv wn=0.3u
xrefi vdd vss refb refi inv wn=0.5u $ half of the hold flops' clock pins
xh1 vdd vss refb refi restart hold1 hold1b dff
xh2 vdd vss refi refb hold1 hold2 hold2b dff
crefb refb vss 0.4f $ wire
crefi refi vss 0.4f $ wire
chold1 hold1 vss 1f $ wire
chold1b hold1b vss 1f $ wire
chold2 hold2 vss 1f $ wire
chold2b hold2b vss 0.4f $ wire

* RELEASE
* The chain is held while hold2 is high, and let go by the releasing ref
* edge itself, which finds hold1 low: go falls one gate after ref, and hold2
* falls later behind it. Through the hold flop the release came 0.4 ns after
* ref at tt, so the first period began one ck period late at most phases.
xgo vdd vss ref hold1b go nand2 wn=0.8u $ into xrstb and cell 0's two nand3, about 12 fF
xrstb vdd vss hold2 go rstb nand2 wn=1u $ into xrst and six nor2, about 12 fF
xrst vdd vss rstb rst inv wn=1.5u $ rst of eight flops, about 10 fF and the wire
cgo go vss 0.4f $ wire
crstb rstb vss 1f $ wire
crst rst vss 4f $ wire

* CHAIN LOAD
* A held chain is loaded with the state it has just after a division edge
* whose next period counts the word register: q1 of each cell equals its
* word bit and q2 of the last cell its complement, every other flop is
* reset. The first ck edge after the release then starts a period of
* p + 16. A loaded flop gets rsa (qb high) or sta (qb low) from its bit.
* Only cell 0's loaded flop changes on the first ck edge, so its rsa0 and
* sta0 come straight from go, three gates after ref, and set where the
* first period begins. The other flops let go later, up to one ck period
* after rsa0, before their own clocks first rise.
xrsab0 vdd vss hold2 go pb0 rsab0 nand3 wn=1u $ 1.5 um pull-up into about 3 fF
xstab0 vdd vss hold2 go pr0 stab0 nand3 wn=1u $ 1.5 um pull-up into about 3 fF
xrsa0 vdd vss rsab0 rsa0 inv wn=0.8u $ cell 0's hold pins, about 3 fF
xsta0 vdd vss stab0 sta0 inv wn=0.8u $ cell 0's set pins, about 2 fF
xrsa1 vdd vss rstb pr1 rsa1 nor2 wn=0.3u $ minimum, no race
xrsa2 vdd vss rstb pr2 rsa2 nor2 wn=0.3u $ minimum, no race
xrsa3 vdd vss rstb pr3 rsa3 nor2 wn=0.3u $ minimum, no race
xsta1 vdd vss rstb pb1 sta1 nor2 wn=0.3u $ minimum, no race
xsta2 vdd vss rstb pb2 sta2 nor2 wn=0.3u $ minimum, no race
xsta3 vdd vss rstb pb3 sta3 nor2 wn=0.3u $ minimum, no race
xstab1 vdd vss sta1 stab1 inv wn=0.3u $ minimum, one 0.3 um gate
xstab2 vdd vss sta2 stab2 inv wn=0.3u $ minimum, one 0.3 um gate
xstab3 vdd vss sta3 stab3 inv wn=0.3u $ minimum, one 0.3 um gate
xrsab3 vdd vss rsa3 rsab3 inv wn=0.3u $ minimum, one 0.3 um gate
crsab0 rsab0 vss 0.4f $ wire
cstab0 stab0 vss 0.4f $ wire
crsa0 rsa0 vss 0.4f $ wire
csta0 sta0 vss 0.4f $ wire
crsa1 rsa1 vss 0.4f $ wire
crsa2 rsa2 vss 0.4f $ wire
crsa3 rsa3 vss 0.4f $ wire
csta1 sta1 vss 0.4f $ wire
csta2 sta2 vss 0.4f $ wire
csta3 sta3 vss 0.4f $ wire
cstab1 stab1 vss 0.4f $ wire
cstab2 stab2 vss 0.4f $ wire
cstab3 stab3 vss 0.4f $ wire
crsab3 rsab3 vss 0.4f $ wire

* CARRY AND WORD
* The carry flop samples on div_o and the word register loads p + carry on
* the next div_o. The cells read the word during the period after its load,
* so a carry sampled on one div_o sets the count of the period that starts
* two div_o edges later, and no read meets a changing bit.
* wck and wckb each drive five flops, about 10 fF
xwk1 vdd vss div_o hold2 wckb nor2 wn=0.6u
xwk2 vdd vss wckb wck inv wn=1u
xcy vdd vss wck wckb carry cr cyb hold1 hold1b dffr
xi0 s0 p0 cr vdd vss sg13g2_xor2_1
xc1 c1 p0 cr vdd vss sg13g2_and2_1
xi1 s1 p1 c1 vdd vss sg13g2_xor2_1
xc2 c2 p1 c1 vdd vss sg13g2_and2_1
xi2 s2 p2 c2 vdd vss sg13g2_xor2_1
xc3 c3 p2 c2 vdd vss sg13g2_and2_1
xi3 s3 p3 c3 vdd vss sg13g2_xor2_1
xw0 vdd vss wck wckb s0 pr0 pb0 dff
xw1 vdd vss wck wckb s1 pr1 pb1 dff
xw2 vdd vss wck wckb s2 pr2 pb2 dff
xw3 vdd vss wck wckb s3 pr3 pb3 dff
cwckb wckb vss 1f $ wire
cwck wck vss 1f $ wire
ccr cr vss 1f $ wire
ccyb cyb vss 0.2f $ wire
cs0 s0 vss 0.4f $ wire
cs1 s1 vss 0.4f $ wire
cs2 s2 vss 0.4f $ wire
cs3 s3 vss 0.4f $ wire
cc1 c1 vss 0.4f $ wire
cc2 c2 vss 0.4f $ wire
cc3 c3 vss 0.4f $ wire
cpr0 pr0 vss 1f $ wire
cpr1 pr1 vss 1f $ wire
cpr2 pr2 vss 1f $ wire
cpr3 pr3 vss 1f $ wire
cpb0 pb0 vss 1f $ wire
cpb1 pb1 vss 1f $ wire
cpb2 pb2 vss 1f $ wire
cpb3 pb3 vss 1f $ wire
.ends divider
