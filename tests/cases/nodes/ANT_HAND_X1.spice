* ANT_HAND_X1, written by hand in Magic's format for tests/test_nodes.py
.subckt ANT_HAND_X1 CLK A Y VDD VSS
X0 VSS dyn fb VSS sg13_lv_nmos ad=0.3p pd=1.7u as=0.12p ps=1.2u w=0.3u l=0.13u pre_layout=0
X1 fb dyn VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.25p ps=1.6u w=0.5u l=0.13u pre_layout=0
X2 fb CLK Y VSS sg13_lv_nmos ad=0.12p pd=1.2u as=100f ps=1.4u w=0.3u l=0.13u pre_layout=0
X3 Y dyn VDD VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.3p ps=2.9u w=1u l=0.13u pre_layout=0
X4 dyn fb foot VSS sg13_lv_nmos ad=0.09p pd=1u as=0.2p ps=2u w=0.2u l=0.13u pre_layout=0
X5 dyn CLK VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=0.8u l=0.13u pre_layout=0
X6 foot CLK VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.3p ps=1.7u w=0.8u l=0.13u pre_layout=0
X7 dyn A foot VSS sg13_lv_nmos ad=0.15p pd=1.8u as=0.14p ps=1.1u w=0.5u l=0.13u pre_layout=0
Cw0 Y fb 1e-16
Cw1 VSS fb 2e-16
Cw2 dyn fb 3e-16
Cw3 VDD Y 1.5e-16
Cw4 CLK dyn 2e-16
.ends ANT_HAND_X1
