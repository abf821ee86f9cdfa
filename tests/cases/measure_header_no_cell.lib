library ("measure_case") {
    time_unit : "1ns";
    voltage_unit : "1V";
    input_threshold_pct_fall : 45.0;
    input_threshold_pct_rise : 55.0;
    output_threshold_pct_fall : 40.0;
    output_threshold_pct_rise : 60.0;
    slew_derate_from_library : 0.8;
    slew_lower_threshold_pct_fall : 15.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_fall : 85.0;
    slew_upper_threshold_pct_rise : 90.0;
