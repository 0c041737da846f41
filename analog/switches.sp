* knitratio select, reset and idle-clamp gates with their drivers
.subckt switches VDD VSS RAMP SENS REF RST SEL

* reset drivers, rg high in reset
* Near-minimum 2:1 inverters: each drives a few fF of gate in well under 1 ns.
xrst_inv_n rst_n RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrst_inv_p rst_n RST VDD VDD sg13_lv_pmos w=1u l=0.13u
xrg_inv_n rg rst_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrg_inv_p rg rst_n VDD VDD sg13_lv_pmos w=1u l=0.13u
xdummy_inv_n dummy_gate rg VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdummy_inv_p dummy_gate rg VDD VDD sg13_lv_pmos w=1u l=0.13u

* select drivers, sized as the reset drivers
xsens_inv_n sens_gate SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsens_inv_p sens_gate SEL VDD VDD sg13_lv_pmos w=1u l=0.13u
xref_inv_n ref_gate sens_gate VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xref_inv_p ref_gate sens_gate VDD VDD sg13_lv_pmos w=1u l=0.13u

* select gates
* Minimum length: off with 0.3 V across, at ff and 70 C, this gate leaks 1.9 nA against
* 13 nA at l=0.35u, and the two gates' leak difference does not cancel in the ratio.
* 655 ohm at 0.3 V and ss_cold. NMOS only: a PMOS half would see at most 0.3 V of VSG,
* never conduct, and only add charge and leakage to RAMP.
xsel_sens RAMP sens_gate SENS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xsel_ref RAMP ref_gate REF VSS sg13_lv_nmos w=4u l=0.13u ng=2

* reset gate
* NMOS only, as the select gates: RAMP stays below 0.5 V.
* About 350 ohm at ss_cold, so the mirror current leaves 0.35 mV on RAMP in reset.
* Minimum L keeps its channel charge small.
xreset RAMP rg VSS VSS sg13_lv_nmos w=2u l=0.13u

* release charge dummy
* Both ends sit on RAMP and its gate rises one inverter after rg falls, so it takes back
* the channel charge that the reset gate leaves on RAMP. Its width (0.8u rather than
* half of 2u) brings the release charge from -1.6 fC to within 0.16 fC at every corner, drawn.
xdummy RAMP dummy_gate RAMP VSS sg13_lv_nmos w=0.8u l=0.13u

* idle clamps, small since they only hold an idle capacitor against leakage
xclamp_sens SENS ref_gate VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xclamp_ref REF sens_gate VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends switches
