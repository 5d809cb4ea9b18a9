FINCAT bias splitter: fincat_bias alone, each leg into a load like the block it feeds
.include ../spice/fincat_bias.spice

VDD   AVDD 0 {vdd}

* reference current: 1 uA from AVDD, 100 MOhm beside it
IREF  AVDD IREF {iref}
RREF  AVDD IREF 100meg

VEN   EN_A 0 {vdd}

XBIAS AVDD 0 IREF EN_A IB_RAMP IB_CASC IB_CMP fincat_bias

* IB_RAMP into a diode of the mirror's four input units, through a sense source
XPR1  NR1 DR  AVDD AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XPR2  NR2 DR  NR1  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XPR3  NR3 DR  NR2  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XPR4  DR  DR  NR3  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
VSR   DR IB_RAMP 0

* IB_CASC into a copy of the mirror's cascode bias
XPC1  NC1 DC  AVDD AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XPC2  NC2 DC  NC1  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XPC3  DC  DC  NC2  AVDD sg13_lv_pmos w=1u l=2u ng=1
VSC   DC IB_CASC 0

* IB_CMP into the comparator's bias diode
XPB   DB DB AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1
VSB   DB IB_CMP 0

.control
set num_threads=1

* ---- legs with EN_A high
op
let ib_ramp_na = i(vsr)*1e9
let ib_casc_na = i(vsc)*1e9
let ib_cmp_na = i(vsb)*1e9
let v_ib_ramp = v(ib_ramp)
print ib_ramp_na ib_casc_na ib_cmp_na v_ib_ramp

* ---- legs with EN_A low: leakage only
alter ven dc=0
op
let ib_ramp_off_pa = abs(i(vsr))*1e12
let ib_casc_off_pa = abs(i(vsc))*1e12
let ib_cmp_off_pa = abs(i(vsb))*1e12
print ib_ramp_off_pa ib_casc_off_pa ib_cmp_off_pa
.endc
.end
