* Test input written from the extracted fa_1: the SUM output stage drives an inner node,
* and SUM is held low through 1 kOhm, so that an edge that should switch SUM leaves it still.

.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
X0 a_76_199# B a_208_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.063 ps=0.72 w=0.42 l=0.15
X1 VGND A a_382_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X2 a_738_413# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.06195 pd=0.715 as=0.0567 ps=0.69 w=0.42 l=0.15
X3 a_1091_47# CIN a_995_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.0693 ps=0.75 w=0.42 l=0.15
X4 VPWR CIN a_738_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X5 a_382_413# B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X6 a_1163_47# B a_1091_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0441 ps=0.63 w=0.42 l=0.15
X7 VPWR A a_382_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X8 a_995_47# a_76_199# a_738_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.06195 ps=0.715 w=0.42 l=0.15
X9 a_382_413# CIN a_76_199# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X10 sum_stage a_995_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.10235 ps=0.995 w=0.65 l=0.15
X11 a_208_47# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.10235 ps=0.995 w=0.42 l=0.15
X12 VGND CIN a_738_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X13 a_76_199# B a_208_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.063 ps=0.72 w=0.42 l=0.15
X14 a_208_413# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.063 pd=0.72 as=0.14785 ps=1.345 w=0.42 l=0.15
X15 a_738_413# B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X16 VGND A a_1163_47# VNB sky130_fd_pr__nfet_01v8 ad=0.10235 pd=0.995 as=0.0693 ps=0.75 w=0.42 l=0.15
X17 a_738_47# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X18 a_738_47# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06195 pd=0.715 as=0.0567 ps=0.69 w=0.42 l=0.15
X19 a_1163_413# B a_1091_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0693 pd=0.75 as=0.0441 ps=0.63 w=0.42 l=0.15
X20 VPWR A a_1163_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14785 pd=1.345 as=0.0693 ps=0.75 w=0.42 l=0.15
X21 a_382_47# CIN a_76_199# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X22 a_382_47# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X23 sum_stage a_995_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.14785 ps=1.345 w=1 l=0.15
X24 a_995_47# a_76_199# a_738_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0693 pd=0.75 as=0.06195 ps=0.715 w=0.42 l=0.15
X25 VPWR a_76_199# COUT VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14785 pd=1.345 as=0.26 ps=2.52 w=1 l=0.15
X26 a_1091_413# CIN a_995_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0441 pd=0.63 as=0.0693 ps=0.75 w=0.42 l=0.15
X27 VGND a_76_199# COUT VNB sky130_fd_pr__nfet_01v8 ad=0.10235 pd=0.995 as=0.169 ps=1.82 w=0.65 l=0.15
C0 A CIN 0.45593f
C1 A COUT 0.00408f
C2 A VNB 0.35602f
C3 A VPB 0.27963f
C4 B A 0.77613f
C5 B CIN 0.61431f
C6 B COUT 0
C7 B VNB 0.33269f
C8 B VPB 0.34113f
C9 CIN VNB 0.21726f
C10 COUT VNB 0.09084f
C11 SUM A 0.00646f
C12 SUM B 0.00111f
C13 SUM VGND 0.07256f
C14 SUM VNB 0.09596f
C15 SUM VPB 0.02035f
C16 SUM VPWR 0.07595f
C17 SUM a_1163_47# 0
C18 VGND A 0.10679f
C19 VGND B 0.0485f
C20 VGND CIN 0.06215f
C21 VGND COUT 0.05723f
C22 VGND VNB 0.80079f
C23 VGND VPB 0.00542f
C24 VGND VPWR 0.04264f
C25 VGND a_1091_47# 0
C26 VGND a_1163_47# 0.00197f
C27 VGND a_208_47# 0.00217f
C28 VGND a_738_47# 0.14966f
C29 VPB CIN 0.23612f
C30 VPB COUT 0.01205f
C31 VPB VNB 1.49072f
C32 VPWR A 0.07536f
C33 VPWR B 0.25597f
C34 VPWR CIN 0.05928f
C35 VPWR COUT 0.06674f
C36 VPWR VNB 0.64537f
C37 VPWR VPB 0.17792f
C38 VPWR a_1091_413# 0
C39 a_1091_413# B 0
C40 a_1091_47# A 0
C41 a_1091_47# B 0
C42 a_1091_47# a_738_47# 0
C43 a_1163_413# A 0
C44 a_1163_413# B 0
C45 a_1163_413# VPWR 0
C46 a_1163_47# A 0
C47 a_1163_47# B 0
C48 a_1163_47# a_738_47# 0
C49 a_208_413# A 0
C50 a_208_413# VPWR 0
C51 a_208_413# a_76_199# 0.00682f
C52 a_208_47# A 0
C53 a_208_47# COUT 0
C54 a_382_413# A 0.01295f
C55 a_382_413# B 0.03477f
C56 a_382_413# CIN 0.09056f
C57 a_382_413# VNB 0 $ **FLOATING
C58 a_382_413# VPB 0.01492f
C59 a_382_413# VPWR 0.15236f
C60 a_382_413# a_738_413# 0.00985f
C61 a_382_413# a_76_199# 0.03066f
C62 a_382_47# A 0.04202f
C63 a_382_47# B 0.0197f
C64 a_382_47# CIN 0.03483f
C65 a_382_47# VGND 0.14409f
C66 a_382_47# VNB 0.01196f $ **FLOATING
C67 a_382_47# VPB 0.00139f
C68 a_382_47# a_738_47# 0.00854f
C69 a_382_47# a_76_199# 0.06661f
C70 a_738_413# A 0.01356f
C71 a_738_413# B 0.01902f
C72 a_738_413# CIN 0.08147f
C73 a_738_413# VNB 0 $ **FLOATING
C74 a_738_413# VPB 0.01571f
C75 a_738_413# VPWR 0.14792f
C76 a_738_413# a_1091_413# 0
C77 a_738_413# a_1163_413# 0
C78 a_738_413# a_76_199# 0.00532f
C79 a_738_413# a_995_47# 0.02372f
C80 a_738_47# A 0.04635f
C81 a_738_47# B 0.00683f
C82 a_738_47# CIN 0.04708f
C83 a_738_47# VNB 0.01141f $ **FLOATING
C84 a_738_47# VPB 0
C85 a_76_199# A 0.73471f
C86 a_76_199# B 0.1314f
C87 a_76_199# CIN 0.21615f
C88 a_76_199# COUT 0.13365f
C89 a_76_199# SUM 0
C90 a_76_199# VGND 0.4193f
C91 a_76_199# VNB 0.20801f $ **FLOATING
C92 a_76_199# VPB 0.10634f
C93 a_76_199# VPWR 0.1933f
C94 a_76_199# a_1091_413# 0
C95 a_76_199# a_1091_47# 0
C96 a_76_199# a_208_47# 0.00696f
C97 a_76_199# a_738_47# 0.03768f
C98 a_995_47# A 0.16271f
C99 a_995_47# B 0.08206f
C100 a_995_47# CIN 0.05108f
C101 a_995_47# SUM 0.14808f
C102 a_995_47# VGND 0.20257f
C103 a_995_47# VNB 0.10043f $ **FLOATING
C104 a_995_47# VPB 0.0532f
C105 a_995_47# VPWR 0.21624f
C106 a_995_47# a_1091_413# 0.00487f
C107 a_995_47# a_1091_47# 0.00559f
C108 a_995_47# a_1163_413# 0.00758f
C109 a_995_47# a_1163_47# 0.00792f
C110 a_995_47# a_738_47# 0.0239f
C111 a_995_47# a_76_199# 0.05191f
R0 SUM VGND 1k
.ends
