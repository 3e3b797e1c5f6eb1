# gm/ID and delay tables (generated)

Written by `make tables`, which runs scripts/gmid.py as the command bench `gmid` of
signoff/agalume.toml at the tt, slow and fast corners (signoff's corner headers: models, supply
and temperature of the corner) and copies its CSV files here. Do not edit them by hand.

- gmid_CORNER.csv: dev (nfet/pfet g5v0d10v5), l_um, vgs_v (|Vgs|), id_ua_per_um (|Id| per um of
  width), gm_id_per_v, gm_gds, vth_v; |Vds| = 1.5 V, |Vbs| = 0, W = 10 um.
- delay_CORNER.csv: a g5v0d10v5 inverter (wn 1 um, wp 2.5 um, L 0.5 um) from a 2 ns input edge
  into 10 fF to 1 pF: tphl_ns, tplh_ns.

The cells cite these tables beside the sizes that they set.
