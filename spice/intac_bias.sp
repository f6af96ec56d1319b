* ==============================================================================
* intac_bias.sp   bias mirrors, cascode biases and VCM
* ==============================================================================

.subckt intac_bias IBIAS VBN VBP VCN VCP VCM VDDA VSS

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
xm0    IBIAS  VBN    VSS    VSS   sg13_lv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 5 uA, sets the density of every VBN device
xr4   IBIAS VBN VSS rhigh w=0.5e-6 l=15e-6          $ 30 kohm gate filter, no DC current
xc1   VBN VSS cap_cmim w=10e-6 l=10e-6            $ 0.15 pF

* ------------------------------------------------------------------------------
* PMOS reference
* ------------------------------------------------------------------------------
xm1    pc1    VBN    VSS    VSS   sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ 2.5 uA
xm9    VBP    VCN    pc1    VSS   sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ cascode, keeps the mirror at the diode's Vds
xm2    pc3    VBP    VDDA   VDDA  sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ 0.25 A/m like the OTA top sources
xm11   VBP    VCP    pc3    VDDA  sg13_lv_pmos w=17u l=1u ng=4 as=4.505p ad=3.23p ps=27.62u pd=18.52u  $ cascode, holds xm2 at the Vsd of the top sources

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The cascode loop (xm9, xm3, xm4) also holds with no current: VCN at 0 keeps
* xm9 off, VBP then sits at VDDA and xm3 stays off. After a supply ramp the
* chain at tt waited 50 us for leakage to start it. xs2 senses VCN; while it is
* below a threshold, xs1 lifts su and xs3 pulls VBP down, which turns xm3 on.
xs1    su     VSS    VDDA   VDDA  sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak pull-up, tens of nA, the only static cost
xs2    su     VCN    VSS    VSS   sg13_lv_nmos w=0.76u l=2u ng=1 as=0.258p ad=0.258p ps=2.2u pd=2.2u  $ as xm4, sinks 2.5 uA at VCN, so su sits near VSS once running
xs3    VBP    su     VSS    VSS   sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ start pull on VBP, off with su near VSS
xcs1   su     VSS    cparasitic c=2f

* ------------------------------------------------------------------------------
* NMOS cascode bias
* ------------------------------------------------------------------------------
xm3    VCN    VBP    VDDA   VDDA  sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ 2.5 uA
xm4    VCN    VCN    VSS    VSS   sg13_lv_nmos w=0.76u l=2u ng=1 as=0.258p ad=0.258p ps=2.2u pd=2.2u  $ 3.3 A/m, Vgs of the cascode plus about 0.15 V

* ------------------------------------------------------------------------------
* PMOS cascode bias
* ------------------------------------------------------------------------------
xm5    pc2    VBN    VSS    VSS   sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ 2.5 uA
xm10   VCP    VCN    pc2    VSS   sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ cascode
xm6    VCP    VCP    VDDA   VDDA  sg13_lv_pmos w=0.39u l=0.5u ng=1 as=0.133p ad=0.133p ps=1.46u pd=1.46u  $ 7 A/m, Vsg of the cascode plus about 0.22 V

* ------------------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------------------
* VCM is half of VDDA from a rhigh divider, so the output swing keeps equal
* headroom to both rails at every corner.
xr0   VDDA  vcmt  VSS  rhigh w=0.5e-6 l=338e-6          $ 1 Mohm units, 0.3 uA through the divider
xr1   vcmt  VCM   VSS  rhigh w=0.5e-6 l=338e-6
xr2   VCM   vcmb  VSS  rhigh w=0.5e-6 l=338e-6
xr3   vcmb  VSS   VSS  rhigh w=0.5e-6 l=338e-6
* The 0.94 pF is split between the rails like the divider, so VCM stays at
* vdd/2 during a supply ramp. Held at VSS, VCM lagged the ramp, the CMFB's
* averager (split the same way) ended the ramp 30 mV off VCM, and the OTA
* outputs, which the reset switches tie to its inputs, rose 0.2 V above VCM
* just before RSTN released them (startup bench, tt).
xc0   VCM   VSS   cap_cmim w=17.7e-6 l=17.7e-6            $ 0.47 pF, half of 0.94 pF, 170 kHz with the 1 Mohm source
xc0b  VCM   VDDA  cap_cmim w=17.7e-6 l=17.7e-6            $ 0.47 pF, the other half, to VDDA
xcw0  VCM   VSS   cparasitic c=5f

.ends intac_bias
