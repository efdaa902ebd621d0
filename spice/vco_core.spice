* ------------------------------------------------------------------------------
* vco_core.spice   ring VCO with reference-set V-to-I
* ------------------------------------------------------------------------------

.subckt vco_core VINP VINN VREFP VREFN PB PD PHI1 PHI2 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 VDD VSS

* V-to-I, ring bias, clamp replicas and swing reference
xvi VINP VINN VREFP VREFN PB PD PHI1 PHI2 PBR NBR VHG VLG PDB SK O0P VDD VSS vco_vtoi

* ring, the last stage crossed
xs0 O7N O7P O0P O0N PH0 PBR NBR VHG VLG PDB SK VDD VSS vco_stage
xs1 O0P O0N O1P O1N PH1 PBR NBR VHG VLG PDB SK VDD VSS vco_stage
xs2 O1P O1N O2P O2N PH2 PBR NBR VHG VLG PDB SK VDD VSS vco_stage
xs3 O2P O2N O3P O3N PH3 PBR NBR VHG VLG PDB SK VDD VSS vco_stage
xs4 O3P O3N O4P O4N PH4 PBR NBR VHG VLG PDB SK VDD VSS vco_stage
xs5 O4P O4N O5P O5N PH5 PBR NBR VHG VLG PDB SK VDD VSS vco_stage
xs6 O5P O5N O6P O6N PH6 PBR NBR VHG VLG PDB SK VDD VSS vco_stage
xs7 O6P O6N O7P O7N PH7 PBR NBR VHG VLG PDB SK VDD VSS vco_stage

* estimated wire loads: ring links, the crossing back over the row, phase lines to the sampler, clock lines
xw0p O0P VSS cparasitic c=3f
xw0n O0N VSS cparasitic c=3f
xw1p O1P VSS cparasitic c=3f
xw1n O1N VSS cparasitic c=3f
xw2p O2P VSS cparasitic c=3f
xw2n O2N VSS cparasitic c=3f
xw3p O3P VSS cparasitic c=3f
xw3n O3N VSS cparasitic c=3f
xw4p O4P VSS cparasitic c=3f
xw4n O4N VSS cparasitic c=3f
xw5p O5P VSS cparasitic c=3f
xw5n O5N VSS cparasitic c=3f
xw6p O6P VSS cparasitic c=3f
xw6n O6N VSS cparasitic c=3f
xw7p O7P VSS cparasitic c=10f
xw7n O7N VSS cparasitic c=10f
xwh0 PH0 VSS cparasitic c=15f
xwh1 PH1 VSS cparasitic c=15f
xwh2 PH2 VSS cparasitic c=15f
xwh3 PH3 VSS cparasitic c=15f
xwh4 PH4 VSS cparasitic c=15f
xwh5 PH5 VSS cparasitic c=15f
xwh6 PH6 VSS cparasitic c=15f
xwh7 PH7 VSS cparasitic c=15f
xwc1 PHI1 VSS cparasitic c=10f
xwc2 PHI2 VSS cparasitic c=10f

.ends vco_core
