* test netlist
.subckt kairn_other topp d0 vss
c0 topp d0 99f
.ends
.subckt kairn_cdac topp topn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5
+ db6 db7 db8 db9 vss
C0 d0 topp 240.0000a
C1 topp d0 1.600000e-16
C2 db0 topp 0.2000f
C3 db0 topn 0.4000fF
C4 d0 topn 0.2000f m=1
C5 d0 vss 1.5f
C6 d1 topp 360.0000a
C7 topp d1 2.400000e-16
C8 db1 topp 0.2000f
C9 db1 topn 0.6000fF
C10 d1 topn 0.2000f m=1
C11 d1 vss 1.5f
C12 d2 topp 600.0000a
C13 topp d2 4.000000e-16
C14 db2 topp 0.2000f
C15 db2 topn 1.0000fF
C16 d2 topn 0.2000f m=1
C17 d2 vss 1.5f
C24 d4 topp 2040.0000a
C25 topp d4 1.360000e-15
C26 db4 topp 0.2000f
C27 db4 topn 3.4000fF
C28 d4 topn 0.2000f m=1
C29 d4 vss 1.5f
C30 d5 topp 3960.0000a
C31 topp d5 2.640000e-15
C32 db5 topp 0.2000f
C33 db5 topn 6.6000fF
C34 d5 topn 0.2000f m=1
C35 d5 vss 1.5f
C36 d6 topp 7800.0000a
C37 topp d6 5.200000e-15
C38 db6 topp 0.2000f
C39 db6 topn 13.0000fF
C40 d6 topn 0.2000f m=1
C41 d6 vss 1.5f
C42 d7 topp 7800.0000a
C43 topp d7 5.200000e-15
C44 db7 topp 0.2000f
C45 db7 topn 13.0000fF
C46 d7 topn 0.2000f m=1
C47 d7 vss 1.5f
C48 d8 topp 7800.0000a
C49 topp d8 5.200000e-15
C50 db8 topp 0.2000f
C51 db8 topn 13.0000fF
C52 d8 topn 0.2000f m=1
C53 d8 vss 1.5f
C54 d9 topp 240.0000a
C55 topp d9 1.600000e-16
C56 db9 topp 0.2000f
C57 db9 topn 0.4000fF
C58 d9 topn 0.2000f m=1
C59 d9 vss 1.5f
C900 topp vss 10f
C901 topn vss 10f
C902 topp topp 5f
.ends
