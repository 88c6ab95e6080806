* ============================================================================
* divider.inc  divider with its bench loads and source impedances
* ============================================================================
* Every bench that includes this file drives the source side of each pin
* (NAME_source) and the supplies vdd and vddd.

* analog inputs, 1 kOhm and 2 pF
rsource_vbp   vbp_source   vbp   1k
rsource_vbn   vbn_source   vbn   1k
rsource_vcp   vcp_source   vcp   1k
rsource_vcn   vcn_source   vcn   1k
rsource_vcm   vcm_source   vcm   1k
rsource_vref  vref_source  vref  1k
rsource_atp   atp_source   atp   1k
rsource_atn   atn_source   atn   1k
cpin_vbp      vbp   0  2p
cpin_vbn      vbn   0  2p
cpin_vcp      vcp   0  2p
cpin_vcn      vcn   0  2p
cpin_vcm      vcm   0  2p
cpin_vref     vref  0  2p
cpin_atp      atp   0  2p
cpin_atn      atn   0  2p

* bias current with its output resistance
ibias_source  0     ibias  10u
rbias_source  ibias 0      10meg

* logic pins, 1 kOhm
rsource_trim3 trim3_source trim3 1k
rsource_trim2 trim2_source trim2 1k
rsource_trim1 trim1_source trim1 1k
rsource_trim0 trim0_source trim0 1k
rsource_tck   tck_source   tck   1k
rsource_tdi   tdi_source   tdi   1k
rsource_tld   tld_source   tld   1k
rsource_trstn trstn_source trstn 1k

* loads
cload_vout    vout  0  2p
cload_ato     ato   0  50p
cload_tdo     tdo   0  5p

xdut vdd 0 vddd vbp vbn vcp vcn vcm vref ibias vout
+    trim3 trim2 trim1 trim0 tck tdi tld trstn tdo atp atn ato vigquotient

