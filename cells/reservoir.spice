* reservoir: pump-rail reservoir, two series banks of cap_mim_m3_1
*
* .subckt reservoir vdc mid vss
*   vdc  pump rail, 0 to 7.5 V
*   mid  midpoint of the two banks, vdc/2 (held at DC by the divider's mid)
*   vss  ground
*
* The MIM's range is 0 to 5.0 V across its plates and vdc reaches 7.5 V, so the
* reservoir is two equal banks in series, each seeing vdc/2 (3.75 V at 7.5 V).
* Each bank: 900 units of 30 x 30 um (1.818 pF each at tt: 2 fF/um2 on (30+0.15)^2)
*   CH (vdc-mid) 1636 pF, CL (mid-vss) 1636 pF -> 818 pF effective at tt,
*   724 pF at cap low (1.608 pF a unit), 918 pF at cap high.
*   The specification asks >= 400 pF effective; the plan asks 800 pF nominal and
*   >= 712 pF at cap low: 900 units a bank is the least count that meets 712 pF.
*   MIM area 2 x 0.81 mm2 (two banks in series need four times the area of one
*   800 pF capacitor).
* Plates: kit terminal c0 is the top plate (capm, via3 to metal4), c1 the bottom
* plate (metal3). Both banks have their top plate on mid, so mid sees only the small
* top-plate routing; CH's bottom plate is on vdc, CL's on vss.
*   Bottom plate of CH to substrate (vdc to vss): metal3 area 0.81 mm2 x 12.4 aF/um2
*   + edge 3.6 mm x 41 aF/um = 10.2 pF (sky130 metal3-to-substrate figures of the
*   kit's extraction rules): a load on vdc only, so the banks stay equal at mid.
*   CL's bottom plate sits on vss: no charge moves through it.
*   Top-plate routing of mid (metal4 strap over the two arrays, ~2 mm x 2 um, mostly
*   over the banks' own metal3): ~0.3 pF to substrate, 0.02 % of a bank.
* Largest MIM voltage: vdc/2 = 3.75 V at vdc = 7.5 V (while mid follows vdc/2).
*
.subckt reservoir vdc mid vss
XCH mid vdc sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=900 mult=900
XCL mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=900 mult=900
* wire load: CH bottom plate (metal3, 0.81 mm2) to substrate, estimated above
CBP vdc vss 10.2p
* wire load: mid's top-plate strap (metal4, ~2 mm x 2 um) to substrate, estimated above
CMID mid vss 0.3p
.ends reservoir
