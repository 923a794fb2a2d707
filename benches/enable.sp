* naikor enable: bias-node leakage of the enable cell awake, and its iref pin current asleep
.include benches/lib/naikor_bench.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtest test_en 0 0

* Each bias node is fed as in the amplifier at code 4, and a 0 V meter sits between the
* feed and the enable cell's pin, so the meter reads what the cell takes from the node.

* ref: MREF's diode in naikor_bias_dac, 10 uA drawn out of iref by the chip's generator
xmref ref ref vdd vdd sg13_lv_pmos w=40u l=2u ng=1 m=1
vmref ref ref_pin 0
xgen iref_gen 0 iref_source
vmiref iref iref_gen 0

* vb1: 50 uA into MB2 over MB1 and RDEG
ivb1 vdd vb1 dc 50u
xmb2 vb1 vb2 mirror_mid 0 sg13_lv_nmos w=16u l=0.13u ng=1 m=1
xmb1 mirror_mid vb1 mirror_source 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xrdeg mirror_source 0 0 rppd w=10e-6 l=2.625e-06 m=1 b=0
vmvb1 vb1 vb1_pin 0

* vb2: the replica's 60 uA through RDIODE, MREP2 and MREP1
irep vdd irep dc 60u
xmrep2 irep vb2 replica_mid 0 sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
xmrep1 replica_mid vb1 0 0 sg13_lv_nmos w=40u l=0.13u ng=4 m=1
xrdiode irep vb2 0 rppd w=0.5e-6 l=1.67e-6 m=1 b=0
vmvb2 vb2 vb2_pin 0

* vbf: 20 uA into MFOL over MFOLON
ivbf vdd vbf dc 20u
xmfol vbf vbf follower_source 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xmfolon follower_source vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vmvbf vbf vbf_pin 0

xenable vdd 0 en test_en iref ref_pin test_on vb1_pin vb2_pin vbf_pin en_n start naikor_enable

.options method=gear reltol=1e-4
.control
set num_threads=1

* awake, after the one-shot has run out
op
let ref_na = (i(vmref) - i(vmiref)) * 1e9
let vb1_na = i(vmvb1) * 1e9
let vb2_na = i(vmvb2) * 1e9
let vbf_na = i(vmvbf) * 1e9
let ref_pct = abs(ref_na) / 100
let vb1_pct = abs(vb1_na) / 500
let vb2_pct = abs(vb2_na) / 600
let vbf_pct = abs(vbf_na) / 200
let worst = ref_pct
if vb1_pct > worst
  let worst = vb1_pct
end
if vb2_pct > worst
  let worst = vb2_pct
end
if vbf_pct > worst
  let worst = vbf_pct
end
let iref_awake_ua = i(vmiref) * 1e6
echo "leak_ref_na = $&ref_na"
echo "leak_vb1_na = $&vb1_na"
echo "leak_vb2_na = $&vb2_na"
echo "leak_vbf_na = $&vbf_na"
echo "iref_awake_ua = $&iref_awake_ua"
echo "bias_leak_pct = $&worst"

* asleep
alter ven dc = 0
op
let iref_asleep_na = i(vmiref) * 1e9
echo "iref_asleep_na = $&iref_asleep_na"
.endc
.end
