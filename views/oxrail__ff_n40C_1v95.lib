/* oxrail__ff_n40C_1v95: oxrail split-rail Bennett-clocked cells, characterised by char/characterize.tcl
   with ngspice on the extracted R+C netlists, sky130 'ff' models,
   -40 C, PC = 1.95 V and NC = 0 V held (full rails), VDD = 1.95 V / VSS = 0 V bias.
   Input ramps linear, slew 20-80 %; delays 50 % -> 50 %; leakage with gmin 1e-18. */
library ("oxrail__ff_n40C_1v95") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 1.95;
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        temperature : -40;
        voltage : 1.95;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("PC", 1.95);
    voltage_map ("NC", 0);
    voltage_map ("VDD", 1.95);
    voltage_map ("VSS", 0);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.500000;
    default_max_fanout : 8;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    lu_table_template ("del_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
        index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
        index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
    }
    cell ("oxrail__tap_1") {
        area : 2.8152;
        /* well tap: no logic, no timing */
        dont_touch : true;
        dont_use : true;
        pg_pin ("PC") {
            pg_type : primary_power;
            voltage_name : "PC";
            related_bias_pin : "VDD";
        }
        pg_pin ("NC") {
            pg_type : primary_ground;
            voltage_name : "NC";
            related_bias_pin : "VSS";
        }
        pg_pin ("VDD") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VSS";
        }
    }
    cell ("oxrail__inv_1") {
        area : 8.4456;
        leakage_power () {
            when : "!A";
            value : 6.16837e-06;
        }
        leakage_power () {
            when : "A";
            value : 0.00944381;
        }
        cell_leakage_power : 0.00472499;
        pg_pin ("PC") {
            pg_type : primary_power;
            voltage_name : "PC";
            related_bias_pin : "VDD";
        }
        pg_pin ("NC") {
            pg_type : primary_ground;
            voltage_name : "NC";
            related_bias_pin : "VSS";
        }
        pg_pin ("VDD") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VSS";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.002597;
            rise_capacitance : 0.002686;
            fall_capacitance : 0.002508;
            max_transition : 1.500000;
            related_power_pin : "PC";
            related_ground_pin : "NC";
            related_bias_pin : "VDD VSS";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.050000;
            related_power_pin : "PC";
            related_ground_pin : "NC";
            related_bias_pin : "VDD VSS";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.027357, 0.031242, 0.042568, 0.060875, 0.096736, 0.203054, 0.379599", \
                           "0.032668, 0.036420, 0.047564, 0.065878, 0.101943, 0.208635, 0.385395", \
                           "0.042843, 0.046477, 0.057285, 0.075341, 0.111293, 0.218162, 0.395146", \
                           "0.058658, 0.063900, 0.077361, 0.095691, 0.131197, 0.237832, 0.414940", \
                           "0.092396, 0.100440, 0.121150, 0.148995, 0.192595, 0.298934, 0.475504", \
                           "0.151592, 0.162966, 0.193072, 0.234732, 0.300700, 0.441740, 0.620175", \
                           "0.279958, 0.295448, 0.337048, 0.396269, 0.494078, 0.710985, 0.968049");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.023584, 0.028671, 0.043919, 0.069313, 0.120072, 0.272324, 0.526071", \
                           "0.023626, 0.028688, 0.043922, 0.069317, 0.120078, 0.272335, 0.526075", \
                           "0.027241, 0.031359, 0.044775, 0.069328, 0.120085, 0.272340, 0.526078", \
                           "0.038313, 0.042310, 0.053010, 0.073749, 0.120606, 0.272349, 0.526086", \
                           "0.060895, 0.066969, 0.082456, 0.103699, 0.141006, 0.275343, 0.526086", \
                           "0.096947, 0.106074, 0.129952, 0.162016, 0.211541, 0.326665, 0.542667", \
                           "0.170479, 0.182106, 0.214658, 0.262418, 0.340368, 0.504966, 0.702231");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.013044, 0.014394, 0.018323, 0.024715, 0.037348, 0.075037, 0.137761", \
                           "0.017077, 0.018781, 0.023045, 0.029462, 0.042131, 0.079860, 0.142602", \
                           "0.020349, 0.022784, 0.028994, 0.037208, 0.050281, 0.087985, 0.150727", \
                           "0.022436, 0.025928, 0.034826, 0.046580, 0.064740, 0.104469, 0.167103", \
                           "0.018501, 0.023989, 0.038029, 0.056821, 0.085871, 0.146626, 0.217061", \
                           "-0.006610, 0.001748, 0.023196, 0.052019, 0.097010, 0.191879, 0.301369", \
                           "-0.096295, -0.083450, -0.050275, -0.005523, 0.064486, 0.213665, 0.387772");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.007945, 0.009594, 0.014587, 0.022926, 0.039610, 0.089664, 0.173091", \
                           "0.010673, 0.011849, 0.015852, 0.023315, 0.039619, 0.089671, 0.173097", \
                           "0.015815, 0.017457, 0.021770, 0.027820, 0.041603, 0.089690, 0.173106", \
                           "0.023778, 0.026157, 0.031868, 0.039786, 0.052487, 0.093180, 0.173121", \
                           "0.041613, 0.045108, 0.054332, 0.066547, 0.085529, 0.126770, 0.189813", \
                           "0.074366, 0.079581, 0.093141, 0.111645, 0.140795, 0.202599, 0.275605", \
                           "0.146747, 0.154153, 0.173842, 0.201042, 0.244763, 0.340697, 0.453796");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.0106415, 0.0107404, 0.0109463, 0.0111296, 0.0112897, 0.0114291, 0.0114875", \
                           "0.0103517, 0.010418, 0.0105856, 0.0107866, 0.0110195, 0.0112772, 0.0113997", \
                           "0.0102542, 0.0102903, 0.0103906, 0.0105358, 0.0107533, 0.0110799, 0.0112749", \
                           "0.010307, 0.0103104, 0.010344, 0.0104095, 0.0105405, 0.0108334, 0.0110799", \
                           "0.010813, 0.0107779, 0.0107061, 0.0106427, 0.0106016, 0.0106591, 0.0108225", \
                           "0.0124581, 0.0123426, 0.0120962, 0.011839, 0.0115415, 0.0111677, 0.0109961", \
                           "0.0176578, 0.0173568, 0.0166856, 0.0159717, 0.0151271, 0.0138815, 0.0129383");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.0017246, -0.00166604, -0.0015659, -0.00149509, -0.00144382, -0.00140562, -0.00139141", \
                           "-0.00202547, -0.00194556, -0.00178772, -0.00165371, -0.00154235, -0.00145109, -0.00141537", \
                           "-0.00225477, -0.00218601, -0.00202071, -0.00184885, -0.00167956, -0.00151906, -0.0014513", \
                           "-0.00238263, -0.00233678, -0.00222224, -0.00206657, -0.00186901, -0.00163214, -0.00151641", \
                           "-0.00214404, -0.00217062, -0.00219921, -0.00217201, -0.00206224, -0.00182121, -0.00164834", \
                           "-0.000642728, -0.000805771, -0.00114208, -0.00143618, -0.00166464, -0.00175747, -0.00168429", \
                           "0.0046248, 0.00425406, 0.00336266, 0.00233604, 0.00114749, -0.000176476, -0.000790448");
                }
            }
        }
    }
}
