Kilvane model fit: block benches at one corner

* Every block is biased at its regulating operating point at 10 mA and at the
* lightest load (10 uA plus the divider's 25 uA), and each AC source drives one
* block port alone, so that every admittance below is read from one current.
* Servos hold the DC points. Each integrates into 1 F, so it is open from 1 kHz up.
.param iheavy = 10.025m
.param ilight = 35u
.param vnom = {1.27 * 63 / 32}

* supplies and references
vin VIN 0 {vdd}
vref VREF 0 1.27
vnomsrc VNOM 0 {vnom}

* servo starting points, near the tt operating point
.nodeset v(PHSV)=0.9 v(PLSV)=0.6 v(BHSV)=1.6 v(BLSV)=2.0

* bias, trim DAC and OTA, regulating, with the half unit in FOLD_A
.subckt ota_block VIN INP INN OUT T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0
ib VIN IBIAS dc 2u
xbias VIN 0 IBIAS VIN 0 VBN VBP bias
xota VIN 0 INP INN OUT FOLD_A FOLD_B VBN VBP ota
xtrim VIN 0 FOLD_A FOLD_B T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 VIN 0 VBN VBP trim_dac
.ends ota_block

* buffer with its own bias, regulating, its supply pin apart for an ammeter
.subckt buffer_block VIN OUTF GATE SENSE SUPPLY
ib VIN IBIAS dc 2u
xbias VIN 0 IBIAS VIN 0 VBN VBP bias
xbuf SUPPLY 0 OUTF GATE SENSE SUPPLY VBN VBP buffer
.ends buffer_block

* pass device at 10 mA: gate servo on the drain current, sense node held
xph VIN PHG PHD PHS VIN pass_device
vphd PHD VNOM dc 0
vphs PHS SENSEH dc 0
bphserv 0 PHSV i = ({iheavy} - i(vphd))
cphserv PHSV 0 1
rphserv PHSV 0 1e6
ephg PHGS 0 VIN PHSV 1
vphg PHG PHGS dc 0

* pass device at 10 mA: gate driven
xpg VIN PGG PGD PGS VIN pass_device
vpgd PGD VNOM dc 0
vpgs PGS SENSEH dc 0
epgg PGGS 0 PHGS 0 1
vpgg PGG PGGS dc 0 ac 1

* pass device at 10 mA: drain driven
xpd VIN PDG PDD PDS VIN pass_device
vpdd PDD VNOM dc 0 ac 1
vpds PDS SENSEH dc 0
epdg PDGS 0 PHGS 0 1
vpdg PDG PDGS dc 0

* pass device at the light load
xpl VIN PLG PLD PLS VIN pass_device
vpld PLD VNOM dc 0
vpls PLS SENSEL dc 0
bplserv 0 PLSV i = ({ilight} - i(vpld))
cplserv PLSV 0 1
rplserv PLSV 0 1e8
eplg PLGS 0 VIN PLSV 1
vplg PLG PLGS dc 0

* pass device at the light load: gate driven
xplg VIN PLGG PLGD PLGSN VIN pass_device
vplgd PLGD VNOM dc 0
vplgs PLGSN SENSEL dc 0
eplgg PLGGS 0 PLGS 0 1
vplgg PLGG PLGGS dc 0 ac 1

* buffer at 10 mA: gate held at the pass gate, follower input servoed
* The sense current is the pass device's own, so the sense mirror carries its share.
xbh VIN BHF BHG BHS BHSUP buffer_block
vbhsup VIN BHSUP dc 0
fbhs BHS 0 vphs -1
ebhg BHGS 0 PHGS 0 1
vbhg BHG BHGS dc 0
bbhserv 0 BHSV i = -i(vbhg)
cbhserv BHSV 0 1
rbhserv BHSV 0 1e8
vbhf BHF BHSV dc 0
esenseh SENSEH 0 BHS 0 1

* buffer at 10 mA: input driven
xbi VIN BIF BIG BIS VIN buffer_block
fbis BIS 0 vphs -1
ebig BIGS 0 PHGS 0 1
vbig BIG BIGS dc 0
ebif BIFS 0 BHSV 0 1
vbif BIF BIFS dc 0 ac 1

* buffer at 10 mA: gate driven
xbg VIN BGF BGG BGS VIN buffer_block
fbgs BGS 0 vphs -1
ebgg BGGS 0 PHGS 0 1
vbgg BGG BGGS dc 0 ac 1
ebgf BGFS 0 BHSV 0 1
vbgf BGF BGFS dc 0

* buffer at 10 mA: supply driven, its own bias on the same supply
vbvin BVIN 0 {vdd} ac 1
xbv BVIN BVF BVG BVS BVIN buffer_block
fbvs BVS 0 vphs -1
ebvg BVGS 0 PHGS 0 1
vbvg BVG BVGS dc 0
ebvf BVFS 0 BHSV 0 1
vbvf BVF BVFS dc 0

* buffer at the light load
xbl VIN BLF BLG BLS BLSUP buffer_block
vblsup VIN BLSUP dc 0
fbls BLS 0 vpls -1
eblg BLGS 0 PLGS 0 1
vblg BLG BLGS dc 0
bblserv 0 BLSV i = -i(vblg)
cblserv BLSV 0 1
rblserv BLSV 0 1e8
vblf BLF BLSV dc 0
esensel SENSEL 0 BLS 0 1

* buffer at the light load: input driven
xbli VIN BLIF BLIG BLIS VIN buffer_block
fblis BLIS 0 vpls -1
eblig BLIGS 0 PLGS 0 1
vblig BLIG BLIGS dc 0
eblif BLIFS 0 BLSV 0 1
vblif BLIF BLIFS dc 0 ac 1

* OTA output held where the buffer's input sits at 10 mA
eoout OOUT 0 BHSV 0 1

* OTA: input driven
xog VIN OGP VREF OGO VIN 0 0 0 0 0 VIN VIN VIN VIN ota_block
vogp OGP VREF dc 0 ac 1
vogo OGO OOUT dc 0

* OTA: output driven
xoy VIN VREF VREF OYO VIN 0 0 0 0 0 VIN VIN VIN VIN ota_block
voyo OYO OOUT dc 0 ac 1

* OTA: supply driven, inputs on the quiet reference
vosin OSVIN 0 {vdd} ac 1
eosh OSH 0 OSVIN 0 1
xos OSVIN VREF VREF OSO OSH 0 0 0 0 0 OSH OSH OSH OSH ota_block
voso OSO OOUT dc 0

* OTA: output current at each single bit, at code 0 and 31, and at full drive
xoc0 VIN VREF VREF OC0 0 0 0 0 0 VIN VIN VIN VIN VIN ota_block
voc0 OC0 OOUT dc 0
xoc1 VIN VREF VREF OC1 0 0 0 0 VIN VIN VIN VIN VIN 0 ota_block
voc1 OC1 OOUT dc 0
xoc2 VIN VREF VREF OC2 0 0 0 VIN 0 VIN VIN VIN 0 VIN ota_block
voc2 OC2 OOUT dc 0
xoc4 VIN VREF VREF OC4 0 0 VIN 0 0 VIN VIN 0 VIN VIN ota_block
voc4 OC4 OOUT dc 0
xoc8 VIN VREF VREF OC8 0 VIN 0 0 0 VIN 0 VIN VIN VIN ota_block
voc8 OC8 OOUT dc 0
xoc16 VIN VREF VREF OC16 VIN 0 0 0 0 0 VIN VIN VIN VIN ota_block
voc16 OC16 OOUT dc 0
xoc31 VIN VREF VREF OC31 VIN VIN VIN VIN VIN 0 0 0 0 0 ota_block
voc31 OC31 OOUT dc 0
vohi OHIP VREF dc 0.2
xohi VIN OHIP VREF OHI VIN 0 0 0 0 0 VIN VIN VIN VIN ota_block
vohi_o OHI OOUT dc 0
volo OLOP VREF dc -0.2
xolo VIN OLOP VREF OLO VIN 0 0 0 0 0 VIN VIN VIN VIN ota_block
volo_o OLO OOUT dc 0

* compensation, regulating: OUT driven with LAG, VOUT and VIN held
vcavin CAVIN VIN dc 0
xca CAVIN 0 CAO CAV CAL VREF CAVIN 0 CAVIN 0 compensation
vcao CAO OOUT dc 0 ac 1
vcal CAL OOUT dc 0
vcav CAV VNOM dc 0

* compensation: supply driven with LAG held
vcbvin CBVIN 0 {vdd} ac 1
ecbh CBH 0 CBVIN 0 1
xcb CBVIN 0 CBO CBV CBL VREF CBH 0 CBH 0 compensation
vcbo CBO OOUT dc 0
vcbl CBL OOUT dc 0
vcbv CBV VNOM dc 0

* compensation: VOUT driven with OUT held, LAG open
xcv VIN 0 CVO CVV CVL VREF VIN 0 VIN 0 compensation
vcvo CVO OOUT dc 0
vcvv CVV VNOM dc 0 ac 1

* divider: VOUT driven with FB held, and FB driven with VOUT held
xdu DUV DUF 0 divider
vduv DUV VNOM dc 0 ac 1
vduf DUF VREF dc 0
xdf DFV DFF 0 divider
vdfv DFV VNOM dc 0
vdff DFF VREF dc 0 ac 1
xdo DOV DOF 0 divider
vdov DOV VNOM dc 0

* calibration switches, regulating: OUT driven, then FB and INP driven
ib_sw VIN SWIB dc 2u
xswbias VIN 0 SWIB VIN 0 SWVBN SWVBP bias
xswo VIN 0 VREF SWOF SWOF VREF SWOO SWOC SWOL SWVBN SWVBP VIN 0 0 VIN 0 VIN VIN 0 0 VIN 0 VIN cal_switches
vswoo SWOO OOUT dc 0 ac 1
vswof SWOF VREF dc 0
vswol SWOL OOUT dc 0
xswf VIN 0 VREF SWFF SWFF VREF SWFO SWFC SWFL SWVBN SWVBP VIN 0 0 VIN 0 VIN VIN 0 0 VIN 0 VIN cal_switches
vswfo SWFO OOUT dc 0
vswff SWFF VREF dc 0 ac 1
vswfl SWFL OOUT dc 0

.control
set num_threads=1
option gmin=1e-12
op
let vsg_heavy = v(VIN) - v(PHGS)
let vsg_light = v(VIN) - v(PLGS)
let id_heavy = i(vphd)
let id_light = i(vpld)
let isense_heavy = i(vphs)
let isense_light = i(vpls)
let vout_follow_heavy = v(BHSV)
let vout_follow_light = v(BLSV)
let vgate_heavy = v(PHGS)
let vgate_light = v(PLGS)
let ota_short = i(vogo)
let code0 = i(voc0)
let code1 = i(voc1)
let code2 = i(voc2)
let code4 = i(voc4)
let code8 = i(voc8)
let code16 = i(voc16)
let code31 = i(voc31)
let ota_high = i(vohi_o)
let ota_low = i(volo_o)
let divider_fb = v(DOF)
let divider_vout = v(DOV)
let out_level = v(OOUT)
let vsense_heavy = v(SENSEH)
echo "vsg_heavy $&vsg_heavy" > blocks_dc.txt
echo "vsg_light $&vsg_light" >> blocks_dc.txt
echo "id_heavy $&id_heavy" >> blocks_dc.txt
echo "id_light $&id_light" >> blocks_dc.txt
echo "isense_heavy $&isense_heavy" >> blocks_dc.txt
echo "isense_light $&isense_light" >> blocks_dc.txt
echo "vfollow_heavy $&vout_follow_heavy" >> blocks_dc.txt
echo "vfollow_light $&vout_follow_light" >> blocks_dc.txt
echo "vgate_heavy $&vgate_heavy" >> blocks_dc.txt
echo "vgate_light $&vgate_light" >> blocks_dc.txt
echo "ota_code0 $&code0" >> blocks_dc.txt
echo "ota_code1 $&code1" >> blocks_dc.txt
echo "ota_code2 $&code2" >> blocks_dc.txt
echo "ota_code4 $&code4" >> blocks_dc.txt
echo "ota_code8 $&code8" >> blocks_dc.txt
echo "ota_code16 $&code16" >> blocks_dc.txt
echo "ota_code31 $&code31" >> blocks_dc.txt
echo "ota_high $&ota_high" >> blocks_dc.txt
echo "ota_low $&ota_low" >> blocks_dc.txt
echo "divider_fb $&divider_fb" >> blocks_dc.txt
echo "divider_vout $&divider_vout" >> blocks_dc.txt
echo "out_level $&out_level" >> blocks_dc.txt
echo "vsense_heavy $&vsense_heavy" >> blocks_dc.txt
let supply_heavy = i(vbhsup)
let supply_light = i(vblsup)
echo "buffer_supply_heavy $&supply_heavy" >> blocks_dc.txt
echo "buffer_supply_light $&supply_light" >> blocks_dc.txt

* one AC point a decade; every ammeter is written block port first, so it reads the current out of that port
ac dec 1 1k 10meg
wrdata blocks_ac.txt i(vogo) i(vogp) i(voyo) i(voso) i(vphd) i(vpgd) i(vpgg) i(vpdd) i(vpdg) i(vplgd) i(vplgg) i(vbig) i(vbif) i(vbgg) i(vbvg) i(vblig) i(vblif) i(vcal) i(vcav) i(vcavin) i(vcao) i(vcbl) i(vcvo) i(vduf) i(vdff) i(vswoo) i(vswff)
.endc
.end
