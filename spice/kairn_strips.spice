* written by layout/kairn_strips.py
.subckt kairn_strips topp topn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 vss
c0 topp vss 14.49554f
c1 topn topp 0.01097f
c2 topn vss 14.49554f
c3 d0 topp 0.46156f
c4 d0 topn 0.26156f
c5 d0 d1 0.01943f
c6 d0 db0 0.72984f
c7 d0 db1 0.12789f
c8 d0 vss 0.33521f
c9 d1 topp 0.62885f
c10 d1 topn 0.22885f
c11 d1 d2 0.01943f
c12 d1 db0 0.12789f
c13 d1 db1 0.84036f
c14 d1 db2 0.12789f
c15 d1 vss 0.25741f
c16 d2 topp 1.02175f
c17 d2 topn 0.22175f
c18 d2 d3 0.01943f
c19 d2 db1 0.12789f
c20 d2 db2 0.86437f
c21 d2 db3 0.12789f
c22 d2 vss 0.28684f
c23 d3 topp 1.82175f
c24 d3 topn 0.22175f
c25 d3 d4 0.01943f
c26 d3 db2 0.12789f
c27 d3 db3 0.86437f
c28 d3 db4 0.12789f
c29 d3 vss 0.34342f
c30 d4 topp 3.41609f
c31 d4 topn 0.21609f
c32 d4 d5 0.01095f
c33 d4 db3 0.12789f
c34 d4 db4 0.86437f
c35 d4 db5 0.12789f
c36 d4 vss 0.50074f
c37 d5 topp 6.61609f
c38 d5 topn 0.21609f
c39 d5 db4 0.12789f
c40 d5 db5 0.25578f
c41 d5 db6 0.43218f
c42 d5 vss 0.91031f
c43 d6 topp 13.01609f
c44 d6 topn 0.21609f
c45 d6 db5 0.43218f
c46 d6 db6 0.25578f
c47 d6 db7 0.43218f
c48 d6 vss 1.65200f
c49 d7 topp 13.01609f
c50 d7 topn 0.21609f
c51 d7 db6 0.43218f
c52 d7 db7 0.25578f
c53 d7 db8 0.43218f
c54 d7 vss 1.65200f
c55 d8 topp 13.05440f
c56 d8 topn 0.25440f
c57 d8 d9 0.01943f
c58 d8 db7 0.43218f
c59 d8 db8 0.25578f
c60 d8 db9 0.39048f
c61 d8 vss 1.62594f
c62 d9 topp 0.55761f
c63 d9 topn 0.35761f
c64 d9 db8 0.39048f
c65 d9 db9 0.25578f
c66 d9 vss 0.34140f
c67 db0 topp 0.26156f
c68 db0 topn 0.46156f
c69 db0 db1 0.01943f
c70 db0 vss 0.33521f
c71 db1 topp 0.22885f
c72 db1 topn 0.62885f
c73 db1 db2 0.01943f
c74 db1 vss 0.25741f
c75 db2 topp 0.22175f
c76 db2 topn 1.02175f
c77 db2 db3 0.01943f
c78 db2 vss 0.28684f
c79 db3 topp 0.22175f
c80 db3 topn 1.82175f
c81 db3 db4 0.01943f
c82 db3 vss 0.34342f
c83 db4 topp 0.21609f
c84 db4 topn 3.41609f
c85 db4 db5 0.01095f
c86 db4 vss 0.50074f
c87 db5 topp 0.21609f
c88 db5 topn 6.61609f
c89 db5 vss 0.91031f
c90 db6 topp 0.21609f
c91 db6 topn 13.01609f
c92 db6 vss 1.65200f
c93 db7 topp 0.21609f
c94 db7 topn 13.01609f
c95 db7 vss 1.65200f
c96 db8 topp 0.25440f
c97 db8 topn 13.05440f
c98 db8 db9 0.01943f
c99 db8 vss 1.62594f
c100 db9 topp 0.35761f
c101 db9 topn 0.55761f
c102 db9 vss 0.34140f
.ends
