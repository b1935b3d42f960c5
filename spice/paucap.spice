* ============================================================================
* paucap.spice : Paucap analog top, blocks and logic buffers
* ============================================================================

.include cdac_coarse.spice

* ----------------------------------------------------------------------------
* logic input buffer
* ----------------------------------------------------------------------------
* Two inverters on vddd. The first is near minimum so the logic sees one small
* gate; the second drives a block input and about 50 fF of route.
.subckt paucap_lbuf vddd vss in out
XMP1 mid in  vddd vddd sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
XMN1 mid in  vss  vss  sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP2 out mid vddd vddd sg13_lv_pmos w=1.60u l=0.13u ng=1 m=1
XMN2 out mid vss  vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
.ends paucap_lbuf

* ----------------------------------------------------------------------------
* analog top
* ----------------------------------------------------------------------------
.subckt paucap vdda vref vddd vss sense exc en_i az_i bh_i exc_i test_i ped_i
+ bc3_i bc2_i bc1_i bc0_i bf5_i bf4_i bf3_i bf2_i bf1_i bf0_i lclk_i cmp

* logic inputs
XBen   vddd vss en_i   en   paucap_lbuf
XBaz   vddd vss az_i   az   paucap_lbuf
XBbh   vddd vss bh_i   bh   paucap_lbuf
XBexc  vddd vss exc_i  excl paucap_lbuf
XBtest vddd vss test_i test paucap_lbuf
XBped  vddd vss ped_i  ped  paucap_lbuf
XBbc3  vddd vss bc3_i  bc3  paucap_lbuf
XBbc2  vddd vss bc2_i  bc2  paucap_lbuf
XBbc1  vddd vss bc1_i  bc1  paucap_lbuf
XBbc0  vddd vss bc0_i  bc0  paucap_lbuf
XBbf5  vddd vss bf5_i  bf5  paucap_lbuf
XBbf4  vddd vss bf4_i  bf4  paucap_lbuf
XBbf3  vddd vss bf3_i  bf3  paucap_lbuf
XBbf2  vddd vss bf2_i  bf2  paucap_lbuf
XBbf1  vddd vss bf1_i  bf1  paucap_lbuf
XBbf0  vddd vss bf0_i  bf0  paucap_lbuf
XBlclk vddd vss lclk_i lclk paucap_lbuf

* comparator output to the logic
XBcmp  vddd vss cmpl   cmp  paucap_lbuf

* sensor excitation
XEXC   vref vss excl exc excdrv

* input node: arrays, test unit, switch, chain
XFINE  vref vss sense bf5 bf4 bf3 bf2 bf1 bf0 ped cdac_fine
XCRS   vref vss sense bc3 bc2 bc1 bc0 cdac_coarse
XTEST  vref vss sense test ccoarse_unit
XAZ    vdda vss az sense i1o azsw
XCHAIN vdda vss en bh sense i1o out4 out5 chain
XLATCH vdda vss lclk out4 out5 cmpl latch

* supply decoupling
* vref: the excitation and coarse edges draw 4-7 mA for a few ns, and vref
* sets the charge of both the sensor and the DAC, so it gets most of the MIM
XDR0 vref vss cap_cmim w=25u l=25u m=1
XDR1 vref vss cap_cmim w=25u l=25u m=1
XDR2 vref vss cap_cmim w=25u l=25u m=1
XDR3 vref vss cap_cmim w=25u l=25u m=1
XDR4 vref vss cap_cmim w=25u l=25u m=1
XDR5 vref vss cap_cmim w=25u l=25u m=1
XDR6 vref vss cap_cmim w=25u l=25u m=1
XDR7 vref vss cap_cmim w=25u l=25u m=1
XDR8 vref vss cap_cmim w=25u l=25u m=1
XDR9 vref vss cap_cmim w=25u l=25u m=1
* vdda: chain, switch and latch only
XDA0 vdda vss cap_cmim w=25u l=25u m=1
XDA1 vdda vss cap_cmim w=25u l=25u m=1
XDA2 vdda vss cap_cmim w=25u l=25u m=1
XDA3 vdda vss cap_cmim w=25u l=25u m=1
XDD0 vddd vss cap_cmim w=25u l=25u m=1
XDD1 vddd vss cap_cmim w=25u l=25u m=1

* estimated wire loads
* sense: 1.2 mm of shielded top-plate route between the arrays, switch and I1
XWsense sense vss cparasitic c=150f
XWout4  out4  vss cparasitic c=10f
XWout5  out5  vss cparasitic c=10f
XWcmp   cmpl  vss cparasitic c=10f
XWexc   excl  vss cparasitic c=30f
XWaz    az    vss cparasitic c=20f
XWbh    bh    vss cparasitic c=20f
XWlclk  lclk  vss cparasitic c=20f
XWbc3   bc3   vss cparasitic c=60f
XWbc2   bc2   vss cparasitic c=40f
XWbc1   bc1   vss cparasitic c=30f
XWbc0   bc0   vss cparasitic c=20f
XWbf5   bf5   vss cparasitic c=20f
XWbf4   bf4   vss cparasitic c=20f
XWbf3   bf3   vss cparasitic c=20f
XWbf2   bf2   vss cparasitic c=20f
XWbf1   bf1   vss cparasitic c=20f
XWbf0   bf0   vss cparasitic c=20f
XWped   ped   vss cparasitic c=20f
XWtest  test  vss cparasitic c=20f
.ends paucap
