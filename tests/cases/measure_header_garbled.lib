library ("measure_case") {
    time_unit : "1ns";
    voltage_unit : "1V";
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    output_threshold_pct_fall : 40.0;
    output_threshold_pct_rise : sixty;
    slew_derate_from_library : 0.8;
    slew_lower_threshold_pct_fall : 15.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_fall : 85.0;
    slew_upper_threshold_pct_rise : 90.0;
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.1, 0.3");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "other";
        values("0.0, 0.01, 0.02", \
            "0.0, 0.03, 0.06");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.1, 0.3");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.05, 0.2", \
            "0.0, 0.2, 0.5");
    }
    cell ("measure_case_cell") {
        area : 1.0;
    }
}
