* written by layout/kairn_strips.py
.subckt kairn_strips topp topn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 vss
c0 topp vss 5.13605f
c1 topn topp 0.03570f
c2 topn vss 5.13605f
c3 d0 topp 0.41609f
c4 d0 topn 0.21609f
c5 d0 db0 0.06483f
c6 d0 db1 0.03241f
c7 d0 db9 0.01918f
c8 d0 vss 0.30233f
c9 d1 topp 0.61609f
c10 d1 topn 0.21609f
c11 d1 d3 0.12424f
c12 d1 db0 0.03241f
c13 d1 db1 0.06483f
c14 d1 db2 0.01545f
c15 d1 db3 0.21609f
c16 d1 vss 0.25186f
c17 d2 topp 1.01609f
c18 d2 topn 0.21609f
c19 d2 d3 0.48163f
c20 d2 d4 0.21517f
c21 d2 db1 0.01545f
c22 d2 db2 0.06483f
c23 d2 db3 0.24851f
c24 d2 db4 0.21609f
c25 d2 vss 0.13923f
c26 d3 topp 1.81609f
c27 d3 topn 0.21609f
c28 d3 d4 0.69425f
c29 d3 db1 0.21609f
c30 d3 db2 0.24851f
c31 d3 db3 0.06483f
c32 d3 db4 0.03241f
c33 d3 vss 0.23211f
c34 d4 topp 3.41609f
c35 d4 topn 0.21609f
c36 d4 d5 2.15497f
c37 d4 db2 0.21609f
c38 d4 db3 0.03241f
c39 d4 db4 0.06483f
c40 d4 db5 0.24851f
c41 d4 vss 0.40385f
c42 d5 topp 6.61638f
c43 d5 topn 0.21609f
c44 d5 d8 0.96207f
c45 d5 db4 0.24851f
c46 d5 db5 0.49701f
c47 d5 db8 0.03241f
c48 d5 vss 0.76629f
c49 d6 topp 13.01629f
c50 d6 topn 0.21609f
c51 d6 d7 0.29908f
c52 d6 db6 1.96893f
c53 d6 db7 0.03241f
c54 d6 vss 1.56653f
c55 d7 topp 13.01638f
c56 d7 topn 0.21609f
c57 d7 d8 1.68161f
c58 d7 db6 0.03241f
c59 d7 db7 0.49701f
c60 d7 db8 0.24851f
c61 d7 vss 1.47311f
c62 d8 topp 13.01629f
c63 d8 topn 0.21609f
c64 d8 db5 0.03241f
c65 d8 db7 0.24851f
c66 d8 db8 0.06483f
c67 d8 vss 1.47376f
c68 d9 topp 0.41609f
c69 d9 topn 0.21609f
c70 d9 db0 0.01918f
c71 d9 db9 0.06483f
c72 d9 vss 0.31404f
c73 db0 topp 0.21609f
c74 db0 topn 0.41609f
c75 db0 vss 0.30233f
c76 db1 topp 0.21609f
c77 db1 topn 0.61609f
c78 db1 db3 0.12424f
c79 db1 vss 0.25186f
c80 db2 topp 0.21609f
c81 db2 topn 1.01609f
c82 db2 db3 0.48163f
c83 db2 db4 0.21517f
c84 db2 vss 0.13923f
c85 db3 topp 0.21609f
c86 db3 topn 1.81609f
c87 db3 db4 0.69425f
c88 db3 vss 0.23211f
c89 db4 topp 0.21609f
c90 db4 topn 3.41609f
c91 db4 db5 2.15497f
c92 db4 vss 0.40385f
c93 db5 topp 0.21609f
c94 db5 topn 6.61638f
c95 db5 db8 0.96207f
c96 db5 vss 0.76629f
c97 db6 topp 0.21609f
c98 db6 topn 13.01629f
c99 db6 db7 0.29908f
c100 db6 vss 1.56653f
c101 db7 topp 0.21609f
c102 db7 topn 13.01638f
c103 db7 db8 1.68161f
c104 db7 vss 1.47311f
c105 db8 topp 0.21609f
c106 db8 topn 13.01629f
c107 db8 vss 1.47376f
c108 db9 topp 0.21609f
c109 db9 topn 0.41609f
c110 db9 vss 0.31404f
.ends
