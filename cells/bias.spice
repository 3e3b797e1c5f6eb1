* bias: self-biased beta multiplier with start-up, cell domain (vbat 2.7-3.3 V)
*
* .subckt bias vbn vbp vbat vss
*   vbn  gate voltage of the unit NMOS sink (output, high impedance: gates only)
*   vbp  gate voltage of the unit PMOS source (output, high impedance: gates only)
*   vbat cell supply, vss ground
*
* Unit mirrors that other blocks copy from vbn / vbp (source at vss / vbat):
*   unit sink  : nfet_g5v0d10v5 w=2 l=4, source vss, gate vbn  -> 0.5 uA at tt
*   unit source: pfet_g5v0d10v5 w=2 l=4, source vbat, gate vbp -> 0.5 uA at tt
* The core runs 1 uA in each branch (two units). The current follows n*Vt*ln(K)/R
* (weak inversion): PTAT over res_high_po, so a mirror current moves with corner
* and temperature (about 0.7x at slow -40 C, 1.5x at fast 125 C); offsets built as
* I*R from res_high_po in other blocks are ratios of resistors and stay put across
* res corners.
*
* Loop: MN2 (diode, 1x) sets vbn; MN1 (K = 8x) runs the same current with R1 in its
* source, so vgs(MN2) = vgs(MN1) + I*R1 fixes I; MP1 (diode) / MP2 mirror it back.
* Start-up: MPS1 (long, gate at vss) pulls st high while the core is off; MNS3 then
* pulls vbp low and current flows; once vbn rises MNS2 pulls st to vss and MNS3 is
* off. The start-up branch draws about 0.2 uA while the core runs.
*
.subckt bias vbn vbp vbat vss
* PMOS mirror, 2 unit sources each (w=2 l=4 each): L=4 for output resistance and
* matching of the 1:1 mirror at a 2.7 V cell (vsg ~1.15 V tt, ~1.4 V slow -40 C)
XMP1 vbp vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 vbn vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS: MN2 = 2 unit sinks (diode, 1 uA); MN1 = 8x MN2 (K = 8: ln K = 2.08 sets
* n*Vt*ln K ~ 70 mV across R1 in weak inversion)
XMN2 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 vbp vbn nr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R1: sets 1 uA per branch at tt; res_high_po w=1.41 (matching, low head share)
XR1 nr vss vss sky130_fd_pr__res_high_po w=1.41 l=420
* start-up
* MPS1a-d: four w=0.42 l=20 PMOS in series (the longest the model bins allow), gate at
* vss: a weak pull-up of st, ~0.1-0.3 uA, that MNS2 overrides easily
XMPS1a s1 vss vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS1b s2 vss s1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS1c s3 vss s2 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS1d st vss s3 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNS2 st vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS3 vbp st vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
