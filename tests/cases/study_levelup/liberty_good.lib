/* Test case: the library header and the mvh_lsefls_x1 cell of a tt Liberty. */
library (mvh_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 1.2;
  operating_conditions (tt_3p3V_25C) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  default_operating_conditions : tt_3p3V_25C;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  voltage_map (VDDL, 1.2);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }

  cell (mvh_lsefls_x1) {
    area : 60.48;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 0.0431965;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A";
      value : 0.00203234;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.0843607;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDDL;
      input_voltage_range (1.08, 1.32);
      capacitance : 0.0407549;
      rise_capacitance : 0.0212668;
      fall_capacitance : 0.0602431;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      output_voltage_range (3, 3.3);
      function : "A";
      min_capacitance : 0.00586913;
      max_capacitance : 0.0863932;
      max_transition : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0500206, 0.110702, 0.244999, 0.542217, 1.2");
          index_2 ("0.00586913, 0.0114961, 0.0225178, 0.0441066, 0.0863932");
          values ( \
            "0.737174, 0.76178, 0.807068, 0.894936, 1.06677", \
            "0.758509, 0.783115, 0.828406, 0.916277, 1.0881", \
            "0.807793, 0.83239, 0.877684, 0.96556, 1.13739", \
            "0.924576, 0.949152, 0.994449, 1.08235, 1.2542", \
            "1.21056, 1.23505, 1.28039, 1.36838, 1.54035" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0500206, 0.110702, 0.244999, 0.542217, 1.2");
          index_2 ("0.00586913, 0.0114961, 0.0225178, 0.0441066, 0.0863932");
          values ( \
            "0.0939876, 0.136358, 0.223681, 0.402108, 0.759953", \
            "0.0939636, 0.136305, 0.2236, 0.402185, 0.760083", \
            "0.0938849, 0.136278, 0.223567, 0.402205, 0.760046", \
            "0.0936647, 0.136088, 0.223468, 0.402244, 0.759655", \
            "0.0923631, 0.134967, 0.222695, 0.401796, 0.759623" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0500206, 0.110702, 0.244999, 0.542217, 1.2");
          index_2 ("0.00586913, 0.0114961, 0.0225178, 0.0441066, 0.0863932");
          values ( \
            "2.13194, 2.15569, 2.19505, 2.26562, 2.40052", \
            "2.0984, 2.12213, 2.16148, 2.23204, 2.36695", \
            "2.08388, 2.10759, 2.14692, 2.21748, 2.35239", \
            "2.13885, 2.16255, 2.20186, 2.27242, 2.40733", \
            "2.35429, 2.37798, 2.41729, 2.48785, 2.62276" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0500206, 0.110702, 0.244999, 0.542217, 1.2");
          index_2 ("0.00586913, 0.0114961, 0.0225178, 0.0441066, 0.0863932");
          values ( \
            "0.0870748, 0.116755, 0.175319, 0.296247, 0.544509", \
            "0.086797, 0.116611, 0.175185, 0.296151, 0.54442", \
            "0.0866498, 0.116394, 0.175021, 0.296045, 0.544373", \
            "0.0864835, 0.116238, 0.174893, 0.295916, 0.544338", \
            "0.0864481, 0.116208, 0.174867, 0.295895, 0.544326" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_5x5) {
          index_1 ("0.0500206, 0.110702, 0.244999, 0.542217, 1.2");
          index_2 ("0.00586913, 0.0114961, 0.0225178, 0.0441066, 0.0863932");
          values ( \
            "0.35146, 0.349973, 0.348558, 0.347461, 0.347146", \
            "0.350844, 0.349363, 0.347951, 0.346839, 0.346641", \
            "0.349633, 0.348159, 0.346754, 0.345663, 0.345556", \
            "0.350447, 0.348997, 0.347623, 0.346588, 0.34659", \
            "0.36493, 0.363601, 0.362388, 0.361563, 0.361792" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0500206, 0.110702, 0.244999, 0.542217, 1.2");
          index_2 ("0.00586913, 0.0114961, 0.0225178, 0.0441066, 0.0863932");
          values ( \
            "0.420555, 0.418907, 0.417566, 0.416753, 0.416432", \
            "0.416789, 0.415156, 0.413833, 0.413037, 0.412729", \
            "0.412652, 0.411036, 0.409734, 0.408958, 0.408664", \
            "0.40961, 0.408008, 0.406722, 0.40596, 0.405677", \
            "0.408886, 0.407287, 0.406004, 0.405245, 0.404964" \
          );
        }
      }
    }
  }
}
