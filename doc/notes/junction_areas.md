# Junction areas

The netlists give no as, ad, ps or pd. The sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos subcircuits of the PDK compute all four from w, l and ng when as is left at 0, with separate forms for odd and even finger counts, so every MOS in the schematic simulations carries its junction areas and perimeters. This was read in the PDK's model files (sg13g2_moslv_mod.lib, sg13g2_moshv_mod.lib), not measured.
