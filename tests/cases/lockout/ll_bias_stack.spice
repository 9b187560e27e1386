* ll_bias_stack, from cells/light_lockout.spice
.subckt ll_bias_stack pb h12 VSS
XB1 pb h12 b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB2 b1 h12 b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB3 b2 h12 b3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB4 b3 h12 b4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB5 b4 h12 b5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB6 b5 h12 b6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB7 b6 h12 b7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB8 b7 h12 b8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB9 b8 h12 b9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB10 b9 h12 b10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB11 b10 h12 b11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB12 b11 h12 b12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB13 b12 h12 b13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB14 b13 h12 b14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB15 b14 h12 b15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB16 b15 h12 b16 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB17 b16 h12 b17 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB18 b17 h12 b18 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB19 b18 h12 b19 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB20 b19 h12 b20 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB21 b20 h12 b21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB22 b21 h12 b22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB23 b22 h12 b23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB24 b23 h12 b24 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB25 b24 h12 b25 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB26 b25 h12 b26 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB27 b26 h12 b27 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB28 b27 h12 b28 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB29 b28 h12 b29 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB30 b29 h12 b30 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB31 b30 h12 b31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB32 b31 h12 b32 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB33 b32 h12 b33 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB34 b33 h12 b34 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB35 b34 h12 b35 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB36 b35 h12 b36 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB37 b36 h12 b37 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB38 b37 h12 b38 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB39 b38 h12 b39 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB40 b39 h12 b40 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB41 b40 h12 b41 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB42 b41 h12 b42 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB43 b42 h12 b43 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB44 b43 h12 b44 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB45 b44 h12 b45 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB46 b45 h12 b46 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB47 b46 h12 b47 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB48 b47 h12 b48 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB49 b48 h12 b49 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB50 b49 h12 b50 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB51 b50 h12 b51 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB52 b51 h12 b52 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB53 b52 h12 b53 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB54 b53 h12 b54 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB55 b54 h12 b55 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB56 b55 h12 b56 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB57 b56 h12 b57 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB58 b57 h12 b58 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB59 b58 h12 b59 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB60 b59 h12 b60 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB61 b60 h12 b61 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB62 b61 h12 b62 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB63 b62 h12 b63 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB64 b63 h12 b64 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB65 b64 h12 b65 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB66 b65 h12 b66 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB67 b66 h12 b67 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB68 b67 h12 b68 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB69 b68 h12 b69 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB70 b69 h12 b70 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB71 b70 h12 b71 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB72 b71 h12 b72 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB73 b72 h12 b73 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB74 b73 h12 b74 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB75 b74 h12 b75 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB76 b75 h12 b76 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB77 b76 h12 b77 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB78 b77 h12 b78 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB79 b78 h12 b79 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB80 b79 h12 b80 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB81 b80 h12 b81 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB82 b81 h12 b82 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB83 b82 h12 b83 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB84 b83 h12 b84 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB85 b84 h12 b85 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB86 b85 h12 b86 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB87 b86 h12 b87 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB88 b87 h12 b88 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB89 b88 h12 b89 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB90 b89 h12 b90 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB91 b90 h12 b91 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB92 b91 h12 b92 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB93 b92 h12 b93 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB94 b93 h12 b94 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB95 b94 h12 b95 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB96 b95 h12 b96 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB97 b96 h12 b97 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB98 b97 h12 b98 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB99 b98 h12 b99 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB100 b99 h12 b100 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB101 b100 h12 b101 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB102 b101 h12 b102 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB103 b102 h12 b103 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB104 b103 h12 b104 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB105 b104 h12 b105 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB106 b105 h12 b106 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB107 b106 h12 b107 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB108 b107 h12 b108 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB109 b108 h12 b109 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB110 b109 h12 b110 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB111 b110 h12 b111 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB112 b111 h12 b112 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB113 b112 h12 b113 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB114 b113 h12 b114 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB115 b114 h12 b115 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB116 b115 h12 b116 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB117 b116 h12 b117 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB118 b117 h12 b118 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB119 b118 h12 b119 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB120 b119 h12 b120 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB121 b120 h12 b121 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB122 b121 h12 b122 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB123 b122 h12 b123 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB124 b123 h12 b124 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB125 b124 h12 b125 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB126 b125 h12 b126 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB127 b126 h12 b127 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB128 b127 h12 b128 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB129 b128 h12 b129 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB130 b129 h12 b130 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB131 b130 h12 b131 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB132 b131 h12 b132 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB133 b132 h12 b133 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB134 b133 h12 b134 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB135 b134 h12 b135 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB136 b135 h12 b136 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB137 b136 h12 b137 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB138 b137 h12 b138 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB139 b138 h12 b139 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB140 b139 h12 b140 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB141 b140 h12 b141 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB142 b141 h12 b142 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB143 b142 h12 b143 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB144 b143 h12 b144 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB145 b144 h12 b145 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB146 b145 h12 b146 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB147 b146 h12 b147 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB148 b147 h12 b148 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB149 b148 h12 b149 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB150 b149 h12 b150 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB151 b150 h12 b151 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB152 b151 h12 b152 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB153 b152 h12 b153 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB154 b153 h12 b154 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB155 b154 h12 b155 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB156 b155 h12 b156 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB157 b156 h12 b157 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB158 b157 h12 b158 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB159 b158 h12 b159 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
XB160 b159 h12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18
.ends
