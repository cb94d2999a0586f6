/* Mapping test library */
/* Test input with made-up values, not sky130 data. */
library ("mapping_test") {
    technology (cmos);
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    leakage_power_unit : "1nW" ;
    pulling_resistance_unit : "1kohm" ;
    default_max_transition : 1.5000000000 ;
    default_operating_conditions : "tt_025C_1v80" ;
    input_threshold_pct_fall : 50.000000000 ;
    input_threshold_pct_rise : 50.000000000 ;
    output_threshold_pct_fall : 50.000000000 ;
    output_threshold_pct_rise : 50.000000000 ;
    slew_derate_from_library : 1.0000000000 ;
    slew_lower_threshold_pct_fall : 20.000000000 ;
    slew_lower_threshold_pct_rise : 20.000000000 ;
    slew_upper_threshold_pct_fall : 80.00000000 ;
    slew_upper_threshold_pct_rise : 80.00000000 ;
    nom_process : 1.0000000000 ;
    nom_temperature : 25.000000000 ;
    nom_voltage : 1.8000000000 ;
    capacitive_load_unit (1, pf);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    voltage_map (VPB, 1.8);
    voltage_map (VPWR, 1.8);
    operating_conditions ("tt_025C_1v80") {
        process : 1 ;
        temperature : 25 ;
        voltage : 1.8 ;
        tree_type : "balanced_tree" ;
    }
    lu_table_template (mapping_t1) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.18");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.71 ;
        pg_pin (VGND) {
            pg_type : primary_ground ;
            related_bias_pin : VNB ;
            voltage_name : VGND ;
        }
        pg_pin (VNB) {
            pg_type : pwell ;
            voltage_name : VNB ;
        }
        pg_pin (VPB) {
            pg_type : nwell ;
            voltage_name : VPB ;
        }
        pg_pin (VPWR) {
            pg_type : primary_power ;
            related_bias_pin : VPB ;
            voltage_name : VPWR ;
        }
        pin (A) {
            direction : input ;
            capacitance : 0.00231 ;
            rise_capacitance : 0.00238 ;
            fall_capacitance : 0.00224 ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
        }
        pin (Y) {
            direction : output ;
            function : "(!A)" ;
            max_capacitance : 0.18 ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0211, 0.4023", \
                        "0.0874, 0.5138");
                }
                cell_fall (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0153, 0.2216", \
                        "0.0462, 0.3391");
                }
                rise_transition (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0127, 0.6244", \
                        "0.0735, 0.6418");
                }
                fall_transition (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0086, 0.3117", \
                        "0.0521, 0.3292");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_1") {
        area : 4.12 ;
        pg_pin (VGND) {
            pg_type : primary_ground ;
            related_bias_pin : VNB ;
            voltage_name : VGND ;
        }
        pg_pin (VNB) {
            pg_type : pwell ;
            voltage_name : VNB ;
        }
        pg_pin (VPB) {
            pg_type : nwell ;
            voltage_name : VPB ;
        }
        pg_pin (VPWR) {
            pg_type : primary_power ;
            related_bias_pin : VPB ;
            voltage_name : VPWR ;
        }
        pin (A) {
            direction : input ;
            capacitance : 0.00174 ;
            rise_capacitance : 0.00179 ;
            fall_capacitance : 0.00168 ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
        }
        pin (X) {
            direction : output ;
            function : "(A)" ;
            max_capacitance : 0.18 ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0642, 0.4415", \
                        "0.1327, 0.5276");
                }
                cell_fall (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0718, 0.2934", \
                        "0.1459, 0.3688");
                }
                rise_transition (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0143, 0.6187", \
                        "0.0298, 0.6355");
                }
                fall_transition (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0109, 0.3046", \
                        "0.0234, 0.3171");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.88 ;
        pg_pin (VGND) {
            pg_type : primary_ground ;
            related_bias_pin : VNB ;
            voltage_name : VGND ;
        }
        pg_pin (VNB) {
            pg_type : pwell ;
            voltage_name : VNB ;
        }
        pg_pin (VPB) {
            pg_type : nwell ;
            voltage_name : VPB ;
        }
        pg_pin (VPWR) {
            pg_type : primary_power ;
            related_bias_pin : VPB ;
            voltage_name : VPWR ;
        }
        pin (A) {
            direction : input ;
            capacitance : 0.00236 ;
            rise_capacitance : 0.00241 ;
            fall_capacitance : 0.00229 ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
        }
        pin (B) {
            direction : input ;
            capacitance : 0.00243 ;
            rise_capacitance : 0.00249 ;
            fall_capacitance : 0.00237 ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
        }
        pin (Y) {
            direction : output ;
            function : "(!A) | (!B)" ;
            max_capacitance : 0.18 ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0259, 0.4467", \
                        "0.0913, 0.5572");
                }
                cell_fall (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0227, 0.2583", \
                        "0.0618, 0.3714");
                }
                rise_transition (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0161, 0.6831", \
                        "0.0779, 0.7026");
                }
                fall_transition (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0132, 0.3548", \
                        "0.0684, 0.3767");
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0284, 0.4512", \
                        "0.0957, 0.5619");
                }
                cell_fall (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0246, 0.2657", \
                        "0.0643, 0.3786");
                }
                rise_transition (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0172, 0.6893", \
                        "0.0801, 0.7085");
                }
                fall_transition (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0148, 0.3602", \
                        "0.0713, 0.3821");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.94 ;
        pg_pin (VGND) {
            pg_type : primary_ground ;
            related_bias_pin : VNB ;
            voltage_name : VGND ;
        }
        pg_pin (VNB) {
            pg_type : pwell ;
            voltage_name : VNB ;
        }
        pg_pin (VPB) {
            pg_type : nwell ;
            voltage_name : VPB ;
        }
        pg_pin (VPWR) {
            pg_type : primary_power ;
            related_bias_pin : VPB ;
            voltage_name : VPWR ;
        }
        pin (A) {
            direction : input ;
            capacitance : 0.00233 ;
            rise_capacitance : 0.00244 ;
            fall_capacitance : 0.00221 ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
        }
        pin (B) {
            direction : input ;
            capacitance : 0.00239 ;
            rise_capacitance : 0.00251 ;
            fall_capacitance : 0.00226 ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
        }
        pin (Y) {
            direction : output ;
            function : "(!A&!B)" ;
            max_capacitance : 0.18 ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0393, 0.8124", \
                        "0.1186, 0.9357");
                }
                cell_fall (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0176, 0.2378", \
                        "0.0519, 0.3463");
                }
                rise_transition (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0248, 1.2136", \
                        "0.0967, 1.2418");
                }
                fall_transition (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0094, 0.3284", \
                        "0.0576, 0.3435");
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0421, 0.8265", \
                        "0.1223, 0.9481");
                }
                cell_fall (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0189, 0.2439", \
                        "0.0547, 0.3526");
                }
                rise_transition (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0263, 1.2277", \
                        "0.0994, 1.2552");
                }
                fall_transition (mapping_t1) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.0101, 0.3339", \
                        "0.0598, 0.3497");
                }
            }
        }
    }
}
