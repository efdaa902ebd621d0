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

.ends vco_core
