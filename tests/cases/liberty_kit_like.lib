/* Made-up library in the layout of the kit's Liberty, for reader tests. */
library ("nokit_fake_tt") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_max_transition : 2.5;
    default_input_pin_cap : 0.0;
    default_wire_load : "Small";
    default_operating_conditions : "fake_cond";
    operating_conditions ("fake_cond") {
        voltage : 1.1;
        process : 1.0;
        temperature : 33.0;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.1);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.1);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_fall : 40.0;
    input_threshold_pct_rise : 45.0;
    output_threshold_pct_fall : 55.0;
    output_threshold_pct_rise : 60.0;
    slew_derate_from_library : 0.5;
    slew_lower_threshold_pct_fall : 10.0;
    slew_lower_threshold_pct_rise : 15.0;
    slew_upper_threshold_pct_fall : 85.0;
    slew_upper_threshold_pct_rise : 90.0;
    nom_process : 1.0;
    nom_temperature : 33.0;
    nom_voltage : 1.1;
    cell ("fake_one") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("fake_2x3") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02, 0.04");
                    values ("1, 2, 3", "4, 5, 6");
                }
            }
        }
    }
    cell ("fake_split") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(!A&!B)";
            timing () {
                related_pin : "A";
                cell_rise ("fake_2x3") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02, 0.04");
                    values ("1, 2, 3", "4, 5, 6");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("fake_2x3") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.02, 0.04");
                    values ("1, 2, 3", "4, 5, 6");
                }
            }
        }
    }
}
