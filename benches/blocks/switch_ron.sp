switch on-resistance of the test mux and the sampler over the input range

vdd vdd 0 {vdd}

* every path carries 5 mV from its output side back to the swept input
vsig sig 0 0.9
esig up 0 sig 0 1
vstep probe up 5m

* controls from logic outputs through their output resistance
vhi hi 0 {vdd}
vlo lo 0 0
rhi hi ctlhi 1k
rlo lo ctllo 1k

* bridge legs: MUX_TEST = 0
xmb sig sig sig sig apb anb ctllo ctllo vdd 0 testmux
vmbp probe apb 0
vmbn probe anb 0

* test legs straight: MUX_TEST = 1, MUX_SWAP = 0
xms sig sig sig sig aps ans ctlhi ctllo vdd 0 testmux
vmsp probe aps 0
vmsn probe ans 0

* test legs crossed: MUX_TEST = 1, MUX_SWAP = 1
xmc sig sig sig sig apc anc ctlhi ctlhi vdd 0 testmux
vmcp probe apc 0
vmcn probe anc 0

* sampler closed, tops held 10 mV below the supply
vtop topref 0 {vdd-0.01}
xsmp sig sig topp topn ctlhi ctlhi bps bpu1 bpu2 bpu3 bpu4 bpu5 bpu6 bpu7 bpb5 bpb4 bpb3 bpb2 bpb1 bpb0 bpl bns bnu1 bnu2 bnu3 bnu4 bnu5 bnu6 bnu7 bnb5 bnb4 bnb3 bnb2 bnb1 bnb0 bnl vdd 0 sampler
vmtp topref topp 0
vmtn topref topn 0
vmps probe bps 0
vmpu1 probe bpu1 0
vmpu2 probe bpu2 0
vmpu3 probe bpu3 0
vmpu4 probe bpu4 0
vmpu5 probe bpu5 0
vmpu6 probe bpu6 0
vmpu7 probe bpu7 0
vmpb5 probe bpb5 0
vmpb4 probe bpb4 0
vmpb3 probe bpb3 0
vmpb2 probe bpb2 0
vmpb1 probe bpb1 0
vmpb0 probe bpb0 0
vmpl probe bpl 0
vmns probe bns 0
vmnu1 probe bnu1 0
vmnu2 probe bnu2 0
vmnu3 probe bnu3 0
vmnu4 probe bnu4 0
vmnu5 probe bnu5 0
vmnu6 probe bnu6 0
vmnu7 probe bnu7 0
vmnb5 probe bnb5 0
vmnb4 probe bnb4 0
vmnb3 probe bnb3 0
vmnb2 probe bnb2 0
vmnb1 probe bnb1 0
vmnb0 probe bnb0 0
vmnl probe bnl 0

.control
save vmbp#branch vmbn#branch vmsp#branch vmsn#branch vmcp#branch vmcn#branch vmtp#branch vmtn#branch
+ vmps#branch vmpu1#branch vmpu2#branch vmpu3#branch vmpu4#branch vmpu5#branch vmpu6#branch vmpu7#branch
+ vmpb5#branch vmpb4#branch vmpb3#branch vmpb2#branch vmpb1#branch vmpb0#branch vmpl#branch vmns#branch
+ vmnu1#branch vmnu2#branch vmnu3#branch vmnu4#branch vmnu5#branch vmnu6#branch vmnu7#branch vmnb5#branch
+ vmnb4#branch vmnb3#branch vmnb2#branch vmnb1#branch vmnb0#branch vmnl#branch
dc vsig 0.6 1.2 0.005

* unit capacitance at cap high, for the sampler time constants
let cunit = 4.98e-15

* worst case over 0.6 to 1.2 V
let ron_mux_vp_ap = vecmax(0.005/i(vmbp))
let ron_mux_vn_an = vecmax(0.005/i(vmbn))
let ron_mux_vinp_ap = vecmax(0.005/i(vmsp))
let ron_mux_vinn_an = vecmax(0.005/i(vmsn))
let ron_mux_vinn_ap = vecmax(0.005/i(vmcp))
let ron_mux_vinp_an = vecmax(0.005/i(vmcn))
let ron_top_p = mean(-0.01/i(vmtp))
let ron_top_n = mean(-0.01/i(vmtn))
print ron_mux_vp_ap ron_mux_vn_an ron_mux_vinp_ap ron_mux_vinn_an ron_mux_vinn_ap ron_mux_vinp_an
print ron_top_p ron_top_n
let ron_ps = vecmax(0.005/i(vmps))
let tau_ps_ns = ron_ps*3584*cunit*1e9
print ron_ps tau_ps_ns
let ron_pu1 = vecmax(0.005/i(vmpu1))
let tau_pu1_ns = ron_pu1*64*cunit*1e9
print ron_pu1 tau_pu1_ns
let ron_pu2 = vecmax(0.005/i(vmpu2))
let tau_pu2_ns = ron_pu2*64*cunit*1e9
print ron_pu2 tau_pu2_ns
let ron_pu3 = vecmax(0.005/i(vmpu3))
let tau_pu3_ns = ron_pu3*64*cunit*1e9
print ron_pu3 tau_pu3_ns
let ron_pu4 = vecmax(0.005/i(vmpu4))
let tau_pu4_ns = ron_pu4*64*cunit*1e9
print ron_pu4 tau_pu4_ns
let ron_pu5 = vecmax(0.005/i(vmpu5))
let tau_pu5_ns = ron_pu5*64*cunit*1e9
print ron_pu5 tau_pu5_ns
let ron_pu6 = vecmax(0.005/i(vmpu6))
let tau_pu6_ns = ron_pu6*64*cunit*1e9
print ron_pu6 tau_pu6_ns
let ron_pu7 = vecmax(0.005/i(vmpu7))
let tau_pu7_ns = ron_pu7*64*cunit*1e9
print ron_pu7 tau_pu7_ns
let ron_pb5 = vecmax(0.005/i(vmpb5))
let tau_pb5_ns = ron_pb5*32*cunit*1e9
print ron_pb5 tau_pb5_ns
let ron_pb4 = vecmax(0.005/i(vmpb4))
let tau_pb4_ns = ron_pb4*16*cunit*1e9
print ron_pb4 tau_pb4_ns
let ron_pb3 = vecmax(0.005/i(vmpb3))
let tau_pb3_ns = ron_pb3*8*cunit*1e9
print ron_pb3 tau_pb3_ns
let ron_pb2 = vecmax(0.005/i(vmpb2))
let tau_pb2_ns = ron_pb2*4*cunit*1e9
print ron_pb2 tau_pb2_ns
let ron_pb1 = vecmax(0.005/i(vmpb1))
let tau_pb1_ns = ron_pb1*2*cunit*1e9
print ron_pb1 tau_pb1_ns
let ron_pb0 = vecmax(0.005/i(vmpb0))
let tau_pb0_ns = ron_pb0*1*cunit*1e9
print ron_pb0 tau_pb0_ns
let ron_pl = vecmax(0.005/i(vmpl))
let tau_pl_ns = ron_pl*1*cunit*1e9
print ron_pl tau_pl_ns
let ron_ns = vecmax(0.005/i(vmns))
let tau_ns_ns = ron_ns*3584*cunit*1e9
print ron_ns tau_ns_ns
let ron_nu1 = vecmax(0.005/i(vmnu1))
let tau_nu1_ns = ron_nu1*64*cunit*1e9
print ron_nu1 tau_nu1_ns
let ron_nu2 = vecmax(0.005/i(vmnu2))
let tau_nu2_ns = ron_nu2*64*cunit*1e9
print ron_nu2 tau_nu2_ns
let ron_nu3 = vecmax(0.005/i(vmnu3))
let tau_nu3_ns = ron_nu3*64*cunit*1e9
print ron_nu3 tau_nu3_ns
let ron_nu4 = vecmax(0.005/i(vmnu4))
let tau_nu4_ns = ron_nu4*64*cunit*1e9
print ron_nu4 tau_nu4_ns
let ron_nu5 = vecmax(0.005/i(vmnu5))
let tau_nu5_ns = ron_nu5*64*cunit*1e9
print ron_nu5 tau_nu5_ns
let ron_nu6 = vecmax(0.005/i(vmnu6))
let tau_nu6_ns = ron_nu6*64*cunit*1e9
print ron_nu6 tau_nu6_ns
let ron_nu7 = vecmax(0.005/i(vmnu7))
let tau_nu7_ns = ron_nu7*64*cunit*1e9
print ron_nu7 tau_nu7_ns
let ron_nb5 = vecmax(0.005/i(vmnb5))
let tau_nb5_ns = ron_nb5*32*cunit*1e9
print ron_nb5 tau_nb5_ns
let ron_nb4 = vecmax(0.005/i(vmnb4))
let tau_nb4_ns = ron_nb4*16*cunit*1e9
print ron_nb4 tau_nb4_ns
let ron_nb3 = vecmax(0.005/i(vmnb3))
let tau_nb3_ns = ron_nb3*8*cunit*1e9
print ron_nb3 tau_nb3_ns
let ron_nb2 = vecmax(0.005/i(vmnb2))
let tau_nb2_ns = ron_nb2*4*cunit*1e9
print ron_nb2 tau_nb2_ns
let ron_nb1 = vecmax(0.005/i(vmnb1))
let tau_nb1_ns = ron_nb1*2*cunit*1e9
print ron_nb1 tau_nb1_ns
let ron_nb0 = vecmax(0.005/i(vmnb0))
let tau_nb0_ns = ron_nb0*1*cunit*1e9
print ron_nb0 tau_nb0_ns
let ron_nl = vecmax(0.005/i(vmnl))
let tau_nl_ns = ron_nl*1*cunit*1e9
print ron_nl tau_nl_ns
.endc

.end
