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
            value : 6.15822e-06;
        }
        leakage_power () {
            when : "A";
            value : 0.00944381;
        }
        cell_leakage_power : 0.00472498;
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
                    values("0.0106414, 0.0107404, 0.0109463, 0.0111296, 0.0112897, 0.0114289, 0.0114875", \
                           "0.0103517, 0.010418, 0.0105856, 0.0107866, 0.0110195, 0.0112772, 0.0113997", \
                           "0.0102542, 0.0102903, 0.0103906, 0.0105358, 0.0107533, 0.0110799, 0.0112749", \
                           "0.010307, 0.0103104, 0.010344, 0.0104093, 0.0105405, 0.0108332, 0.0110799", \
                           "0.010813, 0.0107779, 0.0107061, 0.0106427, 0.0106016, 0.0106591, 0.0108225", \
                           "0.012458, 0.0123425, 0.0120962, 0.011839, 0.0115415, 0.0111677, 0.0109961", \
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
                           "-0.00064273, -0.000805771, -0.00114209, -0.00143618, -0.00166464, -0.00175747, -0.00168429", \
                           "0.00462478, 0.00425406, 0.00336266, 0.00233604, 0.00114748, -0.000176479, -0.000790452");
                }
            }
        }
    }
    cell ("oxrail__nand2_1") {
        area : 8.4456;
        leakage_power () {
            when : "!A&!B";
            value : 4.3637e-07;
        }
        leakage_power () {
            when : "!A&B";
            value : 1.08754e-05;
        }
        leakage_power () {
            when : "A&!B";
            value : 8.00349e-06;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0180858;
        }
        cell_leakage_power : 0.00452628;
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
            capacitance : 0.002708;
            rise_capacitance : 0.002737;
            fall_capacitance : 0.002679;
            max_transition : 1.500000;
            related_power_pin : "PC";
            related_ground_pin : "NC";
            related_bias_pin : "VDD VSS";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002737;
            rise_capacitance : 0.002846;
            fall_capacitance : 0.002628;
            max_transition : 1.500000;
            related_power_pin : "PC";
            related_ground_pin : "NC";
            related_bias_pin : "VDD VSS";
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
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
                    values("0.028380, 0.031859, 0.041922, 0.058049, 0.089468, 0.182366, 0.336511", \
                           "0.033553, 0.036923, 0.046891, 0.063123, 0.094835, 0.188161, 0.342531", \
                           "0.043705, 0.046941, 0.056567, 0.072584, 0.104278, 0.197909, 0.352542", \
                           "0.060105, 0.064718, 0.076708, 0.093118, 0.124380, 0.217919, 0.372779", \
                           "0.095047, 0.102168, 0.120758, 0.146042, 0.185876, 0.280037, 0.434539", \
                           "0.155780, 0.166038, 0.193375, 0.231504, 0.292299, 0.422540, 0.582024", \
                           "0.284953, 0.299375, 0.338111, 0.393180, 0.484033, 0.685913, 0.924994");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.023879, 0.028318, 0.041634, 0.063816, 0.108154, 0.241140, 0.462779", \
                           "0.023911, 0.028326, 0.041642, 0.063820, 0.108161, 0.241154, 0.462785", \
                           "0.027155, 0.030747, 0.042454, 0.063840, 0.108170, 0.241153, 0.462788", \
                           "0.038113, 0.041498, 0.050703, 0.068566, 0.108943, 0.241167, 0.462793", \
                           "0.061094, 0.066343, 0.079909, 0.098682, 0.130873, 0.245501, 0.462792", \
                           "0.097859, 0.105831, 0.126843, 0.155439, 0.200160, 0.301242, 0.484303", \
                           "0.171051, 0.181595, 0.210872, 0.253787, 0.324308, 0.474709, 0.653118");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.017439, 0.019240, 0.024490, 0.033025, 0.049866, 0.100063, 0.183575", \
                           "0.021619, 0.023432, 0.028727, 0.037346, 0.054281, 0.104571, 0.188122", \
                           "0.026235, 0.028844, 0.035639, 0.044895, 0.061841, 0.112193, 0.195785", \
                           "0.030179, 0.033877, 0.043454, 0.056484, 0.077076, 0.127664, 0.211232", \
                           "0.029602, 0.035344, 0.050402, 0.070961, 0.103342, 0.172543, 0.258307", \
                           "0.009467, 0.018077, 0.040686, 0.071912, 0.121635, 0.228287, 0.353282", \
                           "-0.070536, -0.057551, -0.023342, 0.023995, 0.099934, 0.265867, 0.462328");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.013182, 0.015440, 0.022226, 0.033525, 0.056105, 0.123842, 0.236726", \
                           "0.014442, 0.016358, 0.022510, 0.033517, 0.056111, 0.123849, 0.236733", \
                           "0.019707, 0.021761, 0.026941, 0.036138, 0.056652, 0.123863, 0.236738", \
                           "0.028076, 0.030661, 0.037469, 0.047292, 0.064512, 0.124871, 0.236743", \
                           "0.047179, 0.051054, 0.061163, 0.074903, 0.097407, 0.150762, 0.245374", \
                           "0.080955, 0.086640, 0.101667, 0.122475, 0.155560, 0.227703, 0.319413", \
                           "0.152812, 0.160922, 0.182631, 0.213121, 0.262900, 0.372816, 0.503824");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.0126055, 0.0127316, 0.0129899, 0.0132142, 0.0134025, 0.013563, 0.0136305", \
                           "0.0121781, 0.0122758, 0.0125188, 0.0127971, 0.0131013, 0.0134162, 0.0135583", \
                           "0.0119779, 0.0120353, 0.0121967, 0.0124252, 0.0127462, 0.0131822, 0.0134218", \
                           "0.011961, 0.0119773, 0.0120465, 0.0121692, 0.0123973, 0.0128482, 0.013182", \
                           "0.0124086, 0.0123823, 0.012331, 0.0122963, 0.0123043, 0.0124915, 0.0127901", \
                           "0.013988, 0.0138876, 0.013666, 0.0134295, 0.0131584, 0.0128507, 0.0127764", \
                           "0.0190425, 0.0187818, 0.0181787, 0.0175071, 0.0166865, 0.0154658, 0.0145645");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.00170965, -0.0016518, -0.00154736, -0.00146856, -0.00140872, -0.00136265, -0.0013452", \
                           "-0.00205544, -0.00197554, -0.00181086, -0.00166213, -0.00153189, -0.00142087, -0.0013762", \
                           "-0.0023394, -0.0022653, -0.00208785, -0.00189248, -0.00169633, -0.00150662, -0.00142289", \
                           "-0.00250678, -0.0024655, -0.00234037, -0.00216538, -0.00193538, -0.00164975, -0.00150627", \
                           "-0.00234343, -0.00235648, -0.00236065, -0.00231484, -0.00218488, -0.00190274, -0.00168675", \
                           "-0.00103534, -0.00116196, -0.00142201, -0.00164939, -0.00183098, -0.00188907, -0.00178225", \
                           "0.00388105, 0.00354676, 0.0027457, 0.00183784, 0.000810139, -0.000351378, -0.000923604");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.037615, 0.040897, 0.050556, 0.066341, 0.097495, 0.190208, 0.344299", \
                           "0.042879, 0.046176, 0.055907, 0.071818, 0.103152, 0.196088, 0.350294", \
                           "0.052841, 0.056090, 0.065728, 0.081602, 0.112985, 0.206105, 0.360449", \
                           "0.072616, 0.076381, 0.086640, 0.102260, 0.133445, 0.226530, 0.380988", \
                           "0.115309, 0.121110, 0.136872, 0.159368, 0.196289, 0.289196, 0.443348", \
                           "0.186335, 0.194908, 0.218492, 0.252583, 0.308832, 0.433689, 0.591322", \
                           "0.330417, 0.342563, 0.376228, 0.425984, 0.510680, 0.704236, 0.938104");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.032129, 0.036568, 0.049886, 0.072083, 0.116467, 0.249586, 0.471352", \
                           "0.032134, 0.036579, 0.049895, 0.072085, 0.116474, 0.249588, 0.471352", \
                           "0.033372, 0.037399, 0.050001, 0.072099, 0.116482, 0.249592, 0.471354", \
                           "0.042004, 0.045307, 0.056001, 0.075125, 0.116837, 0.249594, 0.471354", \
                           "0.066986, 0.071738, 0.084532, 0.102765, 0.135937, 0.253118, 0.471363", \
                           "0.106175, 0.113728, 0.133661, 0.161049, 0.204626, 0.306020, 0.491416", \
                           "0.175955, 0.187242, 0.217673, 0.260835, 0.330541, 0.479268, 0.657084");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.021078, 0.022849, 0.028038, 0.036521, 0.053321, 0.103485, 0.186983", \
                           "0.024955, 0.026778, 0.032068, 0.040646, 0.057534, 0.107778, 0.191309", \
                           "0.029645, 0.031910, 0.038078, 0.047164, 0.064205, 0.114602, 0.198202", \
                           "0.034673, 0.037761, 0.045999, 0.057516, 0.076892, 0.128035, 0.211837", \
                           "0.036403, 0.041443, 0.054692, 0.072856, 0.101646, 0.165292, 0.252011", \
                           "0.018356, 0.026358, 0.047330, 0.076075, 0.121431, 0.217986, 0.332203", \
                           "-0.059567, -0.046979, -0.013858, 0.031598, 0.103593, 0.257806, 0.437517");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.013206, 0.015461, 0.022231, 0.033524, 0.056105, 0.123837, 0.236726", \
                           "0.013762, 0.015873, 0.022370, 0.033548, 0.056118, 0.123849, 0.236732", \
                           "0.017329, 0.019198, 0.024808, 0.034981, 0.056459, 0.123861, 0.236739", \
                           "0.024618, 0.026692, 0.032660, 0.042161, 0.061116, 0.124546, 0.236751", \
                           "0.042214, 0.045102, 0.053182, 0.064759, 0.085011, 0.140523, 0.241865", \
                           "0.074722, 0.078801, 0.090124, 0.106542, 0.133845, 0.198158, 0.290722", \
                           "0.143992, 0.149341, 0.164768, 0.187994, 0.227766, 0.319307, 0.434603");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.0165159, 0.0165526, 0.0166282, 0.0166965, 0.0167538, 0.016809, 0.0168304", \
                           "0.0161554, 0.0162, 0.0163071, 0.0164256, 0.0165539, 0.0166891, 0.0167505", \
                           "0.0159425, 0.0159746, 0.0160621, 0.0161797, 0.0163377, 0.0165469, 0.0166589", \
                           "0.0158739, 0.015889, 0.0159317, 0.0160027, 0.0161263, 0.0163582, 0.0165243", \
                           "0.0162377, 0.0162203, 0.0161807, 0.0161435, 0.0161263, 0.0161992, 0.0163371", \
                           "0.0176691, 0.017603, 0.0174394, 0.0172419, 0.0169905, 0.0166587, 0.0165068", \
                           "0.0223523, 0.0221912, 0.0217792, 0.0212529, 0.0205253, 0.0193348, 0.0184022");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.00159565, -0.00155423, -0.00148114, -0.00142655, -0.00138493, -0.0013527, -0.00134035", \
                           "-0.00189546, -0.00182912, -0.00169566, -0.00158027, -0.0014819, -0.00139835, -0.00136468", \
                           "-0.00216214, -0.00209438, -0.00194038, -0.00177921, -0.00162037, -0.001468, -0.00140194", \
                           "-0.00238653, -0.00233462, -0.00220208, -0.00203781, -0.00183583, -0.00159666, -0.00147675", \
                           "-0.00245946, -0.00244512, -0.00239216, -0.00229878, -0.002137, -0.00184701, -0.0016461", \
                           "-0.001732, -0.00179968, -0.00192908, -0.00202254, -0.00205947, -0.00197026, -0.00180673", \
                           "0.00223798, 0.00196427, 0.00131346, 0.000589036, -0.000197005, -0.000990052, -0.00131229");
                }
            }
        }
    }
    cell ("oxrail__nor2_1") {
        area : 8.4456;
        leakage_power () {
            when : "!A&!B";
            value : 3.27074e-05;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0149022;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.000460473;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0149023;
        }
        cell_leakage_power : 0.00757442;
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
            capacitance : 0.003889;
            rise_capacitance : 0.003998;
            fall_capacitance : 0.003780;
            max_transition : 1.500000;
            related_power_pin : "PC";
            related_ground_pin : "NC";
            related_bias_pin : "VDD VSS";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.003143;
            rise_capacitance : 0.003388;
            fall_capacitance : 0.002898;
            max_transition : 1.500000;
            related_power_pin : "PC";
            related_ground_pin : "NC";
            related_bias_pin : "VDD VSS";
        }
        pin ("Y") {
            direction : output;
            function : "!(A|B)";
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
                    values("0.055966, 0.061227, 0.076612, 0.101523, 0.150264, 0.294426, 0.533527", \
                           "0.060956, 0.066091, 0.081279, 0.106184, 0.155198, 0.299972, 0.539471", \
                           "0.070261, 0.075315, 0.090264, 0.114919, 0.163783, 0.308808, 0.548690", \
                           "0.087514, 0.092784, 0.107759, 0.132186, 0.180715, 0.325518, 0.565631", \
                           "0.123829, 0.131072, 0.150692, 0.179611, 0.230784, 0.375232, 0.615164", \
                           "0.183335, 0.194094, 0.222835, 0.263252, 0.329921, 0.491476, 0.732023", \
                           "0.316202, 0.330873, 0.370623, 0.427825, 0.523329, 0.741730, 1.025179");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.044500, 0.051328, 0.071803, 0.105884, 0.173947, 0.377832, 0.717425", \
                           "0.044553, 0.051363, 0.071835, 0.105923, 0.173971, 0.377828, 0.717415", \
                           "0.044748, 0.051502, 0.071901, 0.105946, 0.173984, 0.377849, 0.717434", \
                           "0.048473, 0.054667, 0.073617, 0.106371, 0.174025, 0.377860, 0.717436", \
                           "0.067593, 0.073638, 0.091616, 0.120027, 0.181163, 0.378011, 0.717437", \
                           "0.106668, 0.113612, 0.133555, 0.164733, 0.223664, 0.399851, 0.721745", \
                           "0.177158, 0.185514, 0.210733, 0.250944, 0.323588, 0.510257, 0.798701");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.014975, 0.016254, 0.019898, 0.025570, 0.036224, 0.066589, 0.116115", \
                           "0.020459, 0.021646, 0.024989, 0.030468, 0.041031, 0.071377, 0.120904", \
                           "0.026652, 0.028282, 0.032719, 0.038935, 0.049380, 0.079591, 0.129102", \
                           "0.032992, 0.035302, 0.041451, 0.050201, 0.064406, 0.096369, 0.145740", \
                           "0.037747, 0.041261, 0.050847, 0.064568, 0.086991, 0.136672, 0.196213", \
                           "0.025951, 0.031251, 0.045692, 0.066548, 0.101115, 0.178448, 0.271177", \
                           "-0.041172, -0.033007, -0.010695, 0.021670, 0.075544, 0.196911, 0.343936");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.011980, 0.013430, 0.017595, 0.024226, 0.037146, 0.075689, 0.140235", \
                           "0.013439, 0.014528, 0.017998, 0.024089, 0.036916, 0.075657, 0.140236", \
                           "0.018777, 0.019994, 0.022982, 0.027751, 0.038617, 0.075589, 0.140245", \
                           "0.027155, 0.028855, 0.032975, 0.039093, 0.049058, 0.079951, 0.140424", \
                           "0.045176, 0.047776, 0.054577, 0.064036, 0.079414, 0.113903, 0.161505", \
                           "0.076795, 0.080849, 0.091509, 0.106314, 0.130181, 0.182381, 0.244952", \
                           "0.140097, 0.146835, 0.164401, 0.188279, 0.225950, 0.307560, 0.404856");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.0225666, 0.0226483, 0.0228314, 0.0230153, 0.0231974, 0.0233727, 0.0234468", \
                           "0.0222327, 0.0222889, 0.0224347, 0.0226227, 0.0228622, 0.0231656, 0.023324", \
                           "0.0220678, 0.022106, 0.022205, 0.0223423, 0.0225556, 0.0229154, 0.0231562", \
                           "0.021942, 0.0219712, 0.0220434, 0.0221378, 0.0222877, 0.0226048, 0.022895", \
                           "0.0218338, 0.0218517, 0.0218977, 0.0219582, 0.0220527, 0.0222522, 0.0224894", \
                           "0.0224, 0.0223622, 0.0222893, 0.0222304, 0.02219, 0.0222008, 0.0222827", \
                           "0.0266253, 0.026409, 0.0259173, 0.025387, 0.0247722, 0.0239407, 0.0233942");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.00288959, -0.00288563, -0.0028782, -0.00287219, -0.00286724, -0.00286313, -0.00286149", \
                           "-0.00317283, -0.00315832, -0.00312766, -0.0030991, -0.003073, -0.00304939, -0.00303941", \
                           "-0.00345376, -0.00342917, -0.00337005, -0.00331024, -0.00324453, -0.00318244, -0.00315397", \
                           "-0.00373086, -0.00369958, -0.00362055, -0.00352897, -0.00343181, -0.00331619, -0.00325118", \
                           "-0.00371834, -0.00371691, -0.0037035, -0.00366879, -0.00359133, -0.00344663, -0.00335059", \
                           "-0.00242381, -0.00248167, -0.00262421, -0.00278756, -0.0029686, -0.00313383, -0.00317659", \
                           "0.00261754, 0.00247141, 0.00208055, 0.00154843, 0.000770685, -0.000497299, -0.00137931");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.038052, 0.043397, 0.058989, 0.084101, 0.133020, 0.277334, 0.516498", \
                           "0.042133, 0.047282, 0.062592, 0.087688, 0.136933, 0.281972, 0.521602", \
                           "0.051563, 0.056451, 0.071306, 0.096028, 0.145060, 0.290372, 0.530441", \
                           "0.070683, 0.076351, 0.091128, 0.115195, 0.163646, 0.308527, 0.548798", \
                           "0.110216, 0.118846, 0.141573, 0.173008, 0.223710, 0.366925, 0.606372", \
                           "0.177088, 0.189228, 0.222087, 0.268624, 0.343930, 0.509058, 0.746156", \
                           "0.320411, 0.336547, 0.380755, 0.445480, 0.555306, 0.805063, 1.107030");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.043914, 0.050919, 0.071654, 0.105854, 0.173945, 0.377832, 0.717425", \
                           "0.043405, 0.050540, 0.071514, 0.105856, 0.173967, 0.377830, 0.717411", \
                           "0.043983, 0.050499, 0.070916, 0.105712, 0.173978, 0.377849, 0.717432", \
                           "0.052475, 0.057881, 0.075173, 0.106487, 0.173817, 0.377851, 0.717440", \
                           "0.073847, 0.081493, 0.102169, 0.129569, 0.185352, 0.377694, 0.717433", \
                           "0.106987, 0.117489, 0.145658, 0.184968, 0.248934, 0.412088, 0.721698", \
                           "0.170427, 0.183687, 0.221097, 0.276840, 0.369926, 0.575879, 0.844717");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.012817, 0.013896, 0.017022, 0.022071, 0.031996, 0.061512, 0.110582", \
                           "0.017020, 0.018394, 0.021926, 0.027015, 0.036984, 0.066552, 0.115646", \
                           "0.020444, 0.022418, 0.027545, 0.034474, 0.045333, 0.074885, 0.123982", \
                           "0.022566, 0.025441, 0.032861, 0.042861, 0.058443, 0.091689, 0.140678", \
                           "0.018534, 0.023062, 0.034895, 0.050982, 0.076162, 0.129191, 0.190702", \
                           "-0.007036, 0.000025, 0.018403, 0.043329, 0.082473, 0.165608, 0.261920", \
                           "-0.099509, -0.088267, -0.059022, -0.019336, 0.042779, 0.174374, 0.327753");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.007224, 0.008500, 0.012375, 0.018849, 0.031802, 0.070665, 0.135437", \
                           "0.009706, 0.010672, 0.013702, 0.019396, 0.031827, 0.070673, 0.135442", \
                           "0.014374, 0.015702, 0.019251, 0.024117, 0.034413, 0.070706, 0.135455", \
                           "0.021828, 0.023736, 0.028512, 0.035018, 0.045859, 0.076008, 0.135849", \
                           "0.038597, 0.041460, 0.049000, 0.059264, 0.075483, 0.110967, 0.158279", \
                           "0.069844, 0.074240, 0.085642, 0.101120, 0.125718, 0.178926, 0.242100", \
                           "0.136640, 0.143500, 0.161346, 0.185359, 0.222938, 0.304288, 0.401693");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.0137033, 0.0138075, 0.0140375, 0.0142639, 0.014483, 0.0146901, 0.0147771", \
                           "0.013323, 0.0133925, 0.013573, 0.0138029, 0.0140921, 0.0144518, 0.0146367", \
                           "0.0131854, 0.0132236, 0.0133314, 0.0134901, 0.0137415, 0.0141638, 0.0144437", \
                           "0.0132277, 0.0132388, 0.0132758, 0.0133456, 0.0134878, 0.0138314, 0.014159", \
                           "0.0137792, 0.0137511, 0.0136896, 0.0136295, 0.013587, 0.0136367, 0.0138158", \
                           "0.015506, 0.0154182, 0.0152194, 0.0149941, 0.0147085, 0.014304, 0.0140848", \
                           "0.020865, 0.0206179, 0.0200645, 0.0194639, 0.0187206, 0.0175241, 0.0165146");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.00247923, -0.0024062, -0.00227298, -0.00217035, -0.00208868, -0.00202402, -0.00199918", \
                           "-0.00270471, -0.00261144, -0.00241355, -0.00223328, -0.00207299, -0.00193075, -0.00187256", \
                           "-0.00293727, -0.00284714, -0.00263264, -0.00240369, -0.00217051, -0.00193985, -0.00183694", \
                           "-0.00312817, -0.00306339, -0.00288643, -0.00265678, -0.00237334, -0.00204023, -0.00187357", \
                           "-0.00289325, -0.0029049, -0.00289497, -0.00281291, -0.00262, -0.00225223, -0.00200394", \
                           "-0.00115446, -0.00127471, -0.0015468, -0.00181671, -0.002043, -0.00209383, -0.00196784", \
                           "0.00465172, 0.00439341, 0.00373996, 0.00291745, 0.00182521, 0.000339068, -0.000450391");
                }
            }
        }
    }
}
