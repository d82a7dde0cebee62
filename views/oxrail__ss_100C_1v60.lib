/* oxrail__ss_100C_1v60: oxrail split-rail Bennett-clocked cells, characterised by char/characterize.tcl
   with ngspice on the extracted R+C netlists, sky130 'ss' models,
   100 C, PC = 1.60 V and NC = 0 V held (full rails), VDD = 1.60 V / VSS = 0 V bias.
   Input ramps linear, slew 20-80 %; delays 50 % -> 50 %; leakage with gmin 1e-18. */
library ("oxrail__ss_100C_1v60") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.60;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.60;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("PC", 1.60);
    voltage_map ("NC", 0);
    voltage_map ("VDD", 1.60);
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
            value : 0.00668258;
        }
        leakage_power () {
            when : "A";
            value : 0.00387795;
        }
        cell_leakage_power : 0.00528027;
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
            capacitance : 0.002438;
            rise_capacitance : 0.002491;
            fall_capacitance : 0.002384;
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
                    values("0.044573, 0.050371, 0.067293, 0.094873, 0.149406, 0.312134, 0.582951", \
                           "0.050509, 0.056363, 0.073510, 0.101390, 0.156242, 0.319281, 0.590233", \
                           "0.061902, 0.067677, 0.084770, 0.112763, 0.167873, 0.331281, 0.602424", \
                           "0.086270, 0.091921, 0.108745, 0.136576, 0.191747, 0.355517, 0.626946", \
                           "0.144424, 0.154240, 0.178783, 0.210576, 0.265337, 0.429075, 0.700847", \
                           "0.237798, 0.254812, 0.297224, 0.351585, 0.431969, 0.602926, 0.874448", \
                           "0.401966, 0.431640, 0.506244, 0.602507, 0.744416, 1.021638, 1.324062");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.038721, 0.046373, 0.069328, 0.107567, 0.184029, 0.413438, 0.795756", \
                           "0.038727, 0.046377, 0.069332, 0.107577, 0.184052, 0.413445, 0.795750", \
                           "0.038757, 0.046409, 0.069345, 0.107577, 0.184059, 0.413451, 0.795762", \
                           "0.043890, 0.050056, 0.070371, 0.107623, 0.184063, 0.413461, 0.795766", \
                           "0.073611, 0.079659, 0.094849, 0.122070, 0.187792, 0.413455, 0.795767", \
                           "0.129365, 0.138813, 0.162468, 0.193834, 0.244160, 0.427316, 0.795765", \
                           "0.234313, 0.251502, 0.293450, 0.346127, 0.423850, 0.586376, 0.866943");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.024832, 0.027557, 0.035556, 0.048674, 0.074715, 0.152584, 0.282253", \
                           "0.030654, 0.033443, 0.041578, 0.054815, 0.080954, 0.158902, 0.288602", \
                           "0.040700, 0.043639, 0.051842, 0.065176, 0.091426, 0.169479, 0.299224", \
                           "0.055508, 0.060008, 0.071336, 0.086228, 0.112544, 0.190705, 0.320513", \
                           "0.082399, 0.090065, 0.109374, 0.134576, 0.172640, 0.254800, 0.384607", \
                           "0.113783, 0.126761, 0.159284, 0.201451, 0.264571, 0.391715, 0.535030", \
                           "0.136626, 0.159350, 0.216284, 0.289736, 0.398745, 0.615056, 0.852684");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.017610, 0.021081, 0.031520, 0.048930, 0.083764, 0.188283, 0.362500", \
                           "0.017638, 0.021091, 0.031527, 0.048937, 0.083771, 0.188291, 0.362503", \
                           "0.020505, 0.023251, 0.032367, 0.048980, 0.083780, 0.188300, 0.362507", \
                           "0.030539, 0.033576, 0.040830, 0.054134, 0.084998, 0.188324, 0.362520", \
                           "0.054581, 0.058953, 0.070181, 0.085561, 0.110322, 0.194785, 0.362515", \
                           "0.098862, 0.105830, 0.123334, 0.146486, 0.182598, 0.261453, 0.392517", \
                           "0.188461, 0.200570, 0.230307, 0.268275, 0.325303, 0.444509, 0.586517");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.0078817, 0.00792466, 0.00799851, 0.00805216, 0.0080928, 0.00812672, 0.00813952", \
                           "0.00767722, 0.00772938, 0.00783693, 0.00793312, 0.00801648, 0.00808896, 0.00811824", \
                           "0.00752717, 0.00757184, 0.00767706, 0.00779104, 0.00791104, 0.0080328, 0.00808688", \
                           "0.00741707, 0.00744864, 0.00752819, 0.00762992, 0.00776288, 0.00793552, 0.00802816", \
                           "0.0073713, 0.00738402, 0.0074205, 0.00747712, 0.0075712, 0.00775312, 0.00789552", \
                           "0.00747147, 0.00746749, 0.00746357, 0.00746992, 0.0074976, 0.00759552, 0.00772336", \
                           "0.00795099, 0.00792126, 0.00785606, 0.007788, 0.00771504, 0.00764864, 0.00765568");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.00103094, -0.00100581, -0.00096568, -0.00093912, -0.000920686, -0.00090732, -0.000902403", \
                           "-0.00118868, -0.00114414, -0.00106417, -0.00100436, -0.000959187, -0.000924542, -0.000911453", \
                           "-0.00135651, -0.00130322, -0.0011931, -0.00109807, -0.00101819, -0.000951446, -0.00092513", \
                           "-0.00152826, -0.00147532, -0.0013533, -0.00123533, -0.00111707, -0.00100252, -0.000952787", \
                           "-0.00166558, -0.00163941, -0.00156172, -0.00145323, -0.00131198, -0.00112431, -0.00102518", \
                           "-0.00161038, -0.00160779, -0.00159275, -0.00155352, -0.00146958, -0.00128848, -0.00114545", \
                           "-0.00111962, -0.00115154, -0.00121985, -0.00128404, -0.00133515, -0.00132733, -0.00124395");
                }
            }
        }
    }
    cell ("oxrail__nand2_1") {
        area : 8.4456;
        leakage_power () {
            when : "!A&!B";
            value : 0.00372333;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.00657671;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.00717107;
        }
        leakage_power () {
            when : "A&B";
            value : 0.00328765;
        }
        cell_leakage_power : 0.00518969;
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
            capacitance : 0.002542;
            rise_capacitance : 0.002541;
            fall_capacitance : 0.002543;
            max_transition : 1.500000;
            related_power_pin : "PC";
            related_ground_pin : "NC";
            related_bias_pin : "VDD VSS";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002604;
            rise_capacitance : 0.002703;
            fall_capacitance : 0.002506;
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
                    values("0.045679, 0.050765, 0.065569, 0.089628, 0.137112, 0.278639, 0.514078", \
                           "0.051636, 0.056824, 0.071931, 0.096339, 0.144165, 0.286013, 0.521593", \
                           "0.062761, 0.067906, 0.083055, 0.107663, 0.155823, 0.298083, 0.533864", \
                           "0.086778, 0.091792, 0.106674, 0.131202, 0.179547, 0.322297, 0.558401", \
                           "0.144831, 0.153443, 0.175405, 0.204434, 0.252665, 0.395587, 0.632184", \
                           "0.238355, 0.253228, 0.291015, 0.340492, 0.414760, 0.568943, 0.805421", \
                           "0.403351, 0.429221, 0.495507, 0.582853, 0.713798, 0.972877, 1.254435");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.039129, 0.045785, 0.065756, 0.099030, 0.165564, 0.365202, 0.697897", \
                           "0.039133, 0.045792, 0.065762, 0.099042, 0.165591, 0.365211, 0.697891", \
                           "0.039161, 0.045824, 0.065768, 0.099056, 0.165598, 0.365216, 0.697904", \
                           "0.044021, 0.049352, 0.066922, 0.099090, 0.165622, 0.365228, 0.697904", \
                           "0.073834, 0.079036, 0.092420, 0.115240, 0.170812, 0.365221, 0.697909", \
                           "0.130033, 0.138161, 0.159063, 0.187227, 0.232092, 0.384693, 0.697926", \
                           "0.236174, 0.250980, 0.288021, 0.335669, 0.406945, 0.556344, 0.788118");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.038634, 0.042732, 0.054793, 0.074592, 0.113881, 0.231318, 0.426849", \
                           "0.043366, 0.047568, 0.059860, 0.079868, 0.119340, 0.236931, 0.432524", \
                           "0.052106, 0.056346, 0.068787, 0.088996, 0.128686, 0.246497, 0.442185", \
                           "0.069190, 0.074278, 0.087509, 0.107782, 0.147669, 0.265769, 0.461614", \
                           "0.100664, 0.108989, 0.130578, 0.159875, 0.205856, 0.324118, 0.520167", \
                           "0.137632, 0.151204, 0.186344, 0.233591, 0.306796, 0.460438, 0.657795", \
                           "0.167675, 0.190530, 0.249656, 0.328934, 0.450881, 0.702485, 0.988799");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.032710, 0.037974, 0.053753, 0.080043, 0.132603, 0.290245, 0.552943", \
                           "0.032706, 0.037977, 0.053768, 0.080059, 0.132619, 0.290248, 0.552940", \
                           "0.033099, 0.038111, 0.053742, 0.080077, 0.132630, 0.290259, 0.552947", \
                           "0.041439, 0.045304, 0.057984, 0.081466, 0.132621, 0.290266, 0.552956", \
                           "0.066969, 0.072402, 0.087017, 0.108163, 0.147818, 0.291085, 0.552958", \
                           "0.115120, 0.123154, 0.143990, 0.172782, 0.220052, 0.337671, 0.563900", \
                           "0.209954, 0.223304, 0.257307, 0.302401, 0.372417, 0.525895, 0.723110");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.00930218, 0.00935027, 0.00943394, 0.00949504, 0.00954288, 0.00958448, 0.00960064", \
                           "0.00907181, 0.0091373, 0.00927139, 0.00938944, 0.00949008, 0.00957696, 0.00961248", \
                           "0.00886032, 0.00892226, 0.00906688, 0.00921936, 0.00937376, 0.00952432, 0.00959008", \
                           "0.00868117, 0.00872642, 0.008844, 0.00899392, 0.00918224, 0.00941072, 0.0095264", \
                           "0.00858472, 0.00860288, 0.0086567, 0.0087432, 0.00889152, 0.00916512, 0.0093608", \
                           "0.00868278, 0.00868045, 0.00868144, 0.00869696, 0.00874656, 0.00891312, 0.00911552", \
                           "0.00922368, 0.0091941, 0.00912738, 0.00905616, 0.00898, 0.00892272, 0.00896608");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.000999853, -0.000976072, -0.000935307, -0.000906072, -0.000884558, -0.00086832, -0.000862195", \
                           "-0.00117633, -0.00113371, -0.00105192, -0.000986051, -0.00093321, -0.000890664, -0.000874085", \
                           "-0.00136606, -0.00131269, -0.00119919, -0.00109801, -0.00100632, -0.000925166, -0.00089187", \
                           "-0.00156183, -0.00151504, -0.00139981, -0.00126876, -0.00113064, -0.000988926, -0.000926534", \
                           "-0.00173555, -0.00170781, -0.00162563, -0.00151933, -0.00136138, -0.00114449, -0.00102171", \
                           "-0.00168472, -0.00168138, -0.00166587, -0.00162664, -0.00154068, -0.00134232, -0.00117373", \
                           "-0.00115943, -0.00118992, -0.00125704, -0.00132298, -0.00137979, -0.001381, -0.00129425");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.058804, 0.063764, 0.078415, 0.102462, 0.150051, 0.291838, 0.527486", \
                           "0.065225, 0.070250, 0.085042, 0.109231, 0.156959, 0.298873, 0.534579", \
                           "0.076664, 0.081726, 0.096624, 0.120958, 0.168861, 0.310977, 0.546783", \
                           "0.100704, 0.105749, 0.120646, 0.145039, 0.193094, 0.335476, 0.571447", \
                           "0.168445, 0.175273, 0.193530, 0.219028, 0.266976, 0.409513, 0.645736", \
                           "0.281109, 0.292772, 0.323738, 0.366638, 0.434251, 0.583657, 0.819782", \
                           "0.480621, 0.500971, 0.555356, 0.630862, 0.749592, 0.995178, 1.269587");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.050366, 0.057047, 0.077073, 0.110434, 0.177124, 0.377073, 0.710085", \
                           "0.050375, 0.057049, 0.077080, 0.110440, 0.177133, 0.377073, 0.710084", \
                           "0.050404, 0.057086, 0.077096, 0.110450, 0.177136, 0.377076, 0.710084", \
                           "0.051810, 0.058069, 0.077123, 0.110492, 0.177162, 0.377087, 0.710087", \
                           "0.076751, 0.081833, 0.095750, 0.121805, 0.180457, 0.377088, 0.710084", \
                           "0.132805, 0.140665, 0.161166, 0.189318, 0.235016, 0.393732, 0.710093", \
                           "0.241815, 0.255680, 0.291075, 0.337737, 0.408720, 0.558583, 0.795512");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.046040, 0.050079, 0.062037, 0.081761, 0.120995, 0.238389, 0.433904", \
                           "0.051687, 0.055810, 0.067943, 0.087821, 0.127186, 0.244693, 0.440255", \
                           "0.060294, 0.064470, 0.076746, 0.096790, 0.136325, 0.253997, 0.449630", \
                           "0.075889, 0.080505, 0.093281, 0.113484, 0.153239, 0.271178, 0.466944", \
                           "0.109405, 0.115886, 0.133365, 0.158693, 0.202758, 0.321667, 0.517838", \
                           "0.154606, 0.165426, 0.193740, 0.232419, 0.294001, 0.436044, 0.635857", \
                           "0.199123, 0.218849, 0.269762, 0.337734, 0.441743, 0.656830, 0.914247");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.032714, 0.037978, 0.053753, 0.080028, 0.132601, 0.290246, 0.552943", \
                           "0.032725, 0.037986, 0.053767, 0.080060, 0.132616, 0.290246, 0.552935", \
                           "0.032826, 0.038075, 0.053778, 0.080080, 0.132623, 0.290259, 0.552945", \
                           "0.036646, 0.041411, 0.055869, 0.080856, 0.132654, 0.290262, 0.552955", \
                           "0.053994, 0.058999, 0.073340, 0.096104, 0.141469, 0.291163, 0.552950", \
                           "0.092381, 0.098759, 0.116158, 0.141917, 0.188396, 0.319843, 0.561228", \
                           "0.178381, 0.187768, 0.212743, 0.247778, 0.305876, 0.448766, 0.663936");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.0119291, 0.0119356, 0.0119478, 0.0119563, 0.0119643, 0.0119717, 0.0119718", \
                           "0.0117761, 0.0117925, 0.011827, 0.0118594, 0.0118888, 0.0119141, 0.0119226", \
                           "0.0116223, 0.0116449, 0.0116966, 0.0117515, 0.0118085, 0.0118653, 0.0118883", \
                           "0.0114681, 0.0114895, 0.0115443, 0.0116117, 0.0116944, 0.0117939, 0.0118426", \
                           "0.0113536, 0.0113638, 0.011395, 0.011444, 0.0115224, 0.0116581, 0.0117502", \
                           "0.0114061, 0.0114051, 0.0114058, 0.0114138, 0.011439, 0.0115238, 0.0116224", \
                           "0.0118625, 0.0118436, 0.0117963, 0.0117395, 0.0116701, 0.0115938, 0.0115834");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.000949794, -0.000935019, -0.00090928, -0.000890397, -0.000876064, -0.000864915, -0.000860659", \
                           "-0.00108189, -0.00105217, -0.000995512, -0.000949414, -0.000912254, -0.00088172, -0.00086968", \
                           "-0.00123491, -0.00119522, -0.00111217, -0.0010362, -0.000968024, -0.000907845, -0.000883038", \
                           "-0.00141222, -0.00137061, -0.00127396, -0.00117216, -0.00106674, -0.000959136, -0.00091092", \
                           "-0.00160322, -0.00157397, -0.00149801, -0.00139595, -0.00126066, -0.00108554, -0.000987982", \
                           "-0.00168358, -0.00166731, -0.0016217, -0.00155784, -0.00146096, -0.00127044, -0.00112345", \
                           "-0.00151523, -0.00151844, -0.00152317, -0.00151778, -0.00149144, -0.00140073, -0.00127931");
                }
            }
        }
    }
    cell ("oxrail__nor2_1") {
        area : 8.4456;
        leakage_power () {
            when : "!A&!B";
            value : 0.00981373;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.00336556;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0104895;
        }
        leakage_power () {
            when : "A&B";
            value : 0.00316962;
        }
        cell_leakage_power : 0.0067096;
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
            capacitance : 0.003691;
            rise_capacitance : 0.003756;
            fall_capacitance : 0.003625;
            max_transition : 1.500000;
            related_power_pin : "PC";
            related_ground_pin : "NC";
            related_bias_pin : "VDD VSS";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002944;
            rise_capacitance : 0.003090;
            fall_capacitance : 0.002798;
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
                    values("0.113506, 0.123341, 0.152201, 0.199326, 0.292411, 0.569818, 1.031240", \
                           "0.117913, 0.127830, 0.157031, 0.204673, 0.298397, 0.576513, 1.038267", \
                           "0.128090, 0.137905, 0.166998, 0.214758, 0.308902, 0.587769, 1.049975", \
                           "0.150128, 0.159809, 0.188582, 0.236075, 0.330217, 0.609701, 1.072517", \
                           "0.211031, 0.221168, 0.249998, 0.297074, 0.390651, 0.669941, 1.133356", \
                           "0.314066, 0.328481, 0.367834, 0.425697, 0.526504, 0.805394, 1.268624", \
                           "0.490680, 0.515338, 0.580162, 0.669325, 0.813067, 1.147174, 1.615900");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.084134, 0.096759, 0.134625, 0.197669, 0.323441, 0.700072, 1.327404", \
                           "0.084181, 0.096822, 0.134708, 0.197696, 0.323424, 0.700048, 1.327391", \
                           "0.084235, 0.096862, 0.134727, 0.197732, 0.323474, 0.700069, 1.327374", \
                           "0.084359, 0.096972, 0.134776, 0.197757, 0.323485, 0.700089, 1.327410", \
                           "0.092558, 0.103893, 0.138756, 0.198737, 0.323524, 0.700088, 1.327406", \
                           "0.133131, 0.144916, 0.178950, 0.231815, 0.341857, 0.700884, 1.327405", \
                           "0.235782, 0.249831, 0.289310, 0.349445, 0.459690, 0.771617, 1.346361");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.028110, 0.030556, 0.037534, 0.048484, 0.069273, 0.129047, 0.226773", \
                           "0.034377, 0.036786, 0.043704, 0.054618, 0.075391, 0.135163, 0.232895", \
                           "0.045415, 0.047669, 0.054340, 0.065116, 0.085836, 0.145615, 0.243359", \
                           "0.064999, 0.067917, 0.075763, 0.086769, 0.107114, 0.166813, 0.264570", \
                           "0.102412, 0.107208, 0.120085, 0.138126, 0.167159, 0.231172, 0.328744", \
                           "0.151629, 0.159413, 0.180420, 0.210041, 0.257747, 0.360182, 0.479139", \
                           "0.207631, 0.220854, 0.256666, 0.307324, 0.388923, 0.563267, 0.763006");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.024266, 0.026981, 0.034964, 0.047999, 0.073767, 0.150976, 0.280058", \
                           "0.023616, 0.026429, 0.034578, 0.047750, 0.073637, 0.150945, 0.280054", \
                           "0.024466, 0.026954, 0.034392, 0.047261, 0.073437, 0.150931, 0.280056", \
                           "0.033080, 0.035184, 0.040937, 0.051265, 0.074511, 0.150851, 0.280070", \
                           "0.055716, 0.059021, 0.067704, 0.079925, 0.099830, 0.160388, 0.280465", \
                           "0.097444, 0.102737, 0.116594, 0.135513, 0.165620, 0.231474, 0.323581", \
                           "0.181916, 0.191195, 0.215145, 0.247078, 0.296060, 0.398266, 0.518467");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.016107, 0.0161411, 0.0162091, 0.0162698, 0.0163206, 0.0163618, 0.0163758", \
                           "0.0158854, 0.0159278, 0.0160235, 0.0161189, 0.0162139, 0.0163067, 0.0163459", \
                           "0.0157246, 0.01576, 0.0158486, 0.0159557, 0.0160816, 0.0162282, 0.0162981", \
                           "0.0156042, 0.0156296, 0.0156955, 0.0157843, 0.0159125, 0.0161048, 0.01622", \
                           "0.015493, 0.0155106, 0.0155546, 0.0156125, 0.0157019, 0.0158821, 0.0160406", \
                           "0.0154102, 0.0154235, 0.0154563, 0.0154974, 0.0155582, 0.015681, 0.0158173", \
                           "0.0154619, 0.0154616, 0.0154645, 0.0154749, 0.0154981, 0.0155582, 0.0156336");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.00176589, -0.00176531, -0.00176459, -0.00176381, -0.00176328, -0.00176282, -0.00176261", \
                           "-0.00188322, -0.00187998, -0.00187312, -0.00186678, -0.00186133, -0.00185656, -0.00185474", \
                           "-0.00202109, -0.00201192, -0.00199117, -0.00197126, -0.0019537, -0.00193638, -0.0019288", \
                           "-0.00221139, -0.00219274, -0.00214998, -0.00210648, -0.00206474, -0.00201942, -0.00199605", \
                           "-0.00248222, -0.00246202, -0.00240622, -0.00234053, -0.00225624, -0.00214432, -0.00208587", \
                           "-0.00257246, -0.00256485, -0.00254034, -0.00249922, -0.00242474, -0.0022861, -0.00218592", \
                           "-0.00213536, -0.00215013, -0.00218616, -0.00222598, -0.00226346, -0.0022635, -0.00221107");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.079146, 0.089121, 0.118246, 0.165573, 0.258813, 0.536348, 0.997840", \
                           "0.081738, 0.091801, 0.121340, 0.169307, 0.263325, 0.541708, 1.003591", \
                           "0.089944, 0.099858, 0.129239, 0.177354, 0.271886, 0.551172, 1.013590", \
                           "0.110252, 0.119871, 0.148744, 0.196499, 0.291016, 0.571035, 1.034176", \
                           "0.172312, 0.183817, 0.213836, 0.260258, 0.353868, 0.633490, 1.097282", \
                           "0.271854, 0.290429, 0.338809, 0.404491, 0.507664, 0.785128, 1.248046", \
                           "0.442623, 0.472833, 0.552056, 0.659985, 0.828354, 1.181860, 1.643976");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.083732, 0.096480, 0.134525, 0.197650, 0.323441, 0.700072, 1.327404", \
                           "0.083511, 0.096358, 0.134547, 0.197670, 0.323439, 0.700047, 1.327391", \
                           "0.083035, 0.096009, 0.134428, 0.197670, 0.323467, 0.700071, 1.327384", \
                           "0.082410, 0.094864, 0.133788, 0.197564, 0.323480, 0.700084, 1.327406", \
                           "0.105333, 0.114639, 0.144909, 0.200699, 0.322913, 0.700090, 1.327409", \
                           "0.161261, 0.174479, 0.209731, 0.258594, 0.354676, 0.700560, 1.327404", \
                           "0.266610, 0.287247, 0.340539, 0.412494, 0.526939, 0.806128, 1.349290");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.022888, 0.024951, 0.030980, 0.040822, 0.060301, 0.118443, 0.215209", \
                           "0.028946, 0.031064, 0.037222, 0.047179, 0.066758, 0.124989, 0.221793", \
                           "0.038923, 0.041361, 0.047668, 0.057720, 0.077404, 0.135744, 0.232596", \
                           "0.052981, 0.056632, 0.066016, 0.078511, 0.098672, 0.157110, 0.254024", \
                           "0.077436, 0.083780, 0.099977, 0.121425, 0.154088, 0.221387, 0.318262", \
                           "0.104060, 0.114785, 0.142222, 0.178432, 0.233245, 0.343997, 0.467613", \
                           "0.117647, 0.136421, 0.184397, 0.247599, 0.342768, 0.533125, 0.742051");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.015298, 0.017874, 0.025613, 0.038525, 0.064362, 0.141890, 0.271120", \
                           "0.015340, 0.017879, 0.025627, 0.038534, 0.064367, 0.141897, 0.271125", \
                           "0.018433, 0.020359, 0.026884, 0.038785, 0.064371, 0.141903, 0.271130", \
                           "0.028060, 0.030306, 0.036268, 0.045388, 0.067063, 0.141938, 0.271135", \
                           "0.050673, 0.054164, 0.063220, 0.075764, 0.096262, 0.154059, 0.272026", \
                           "0.093622, 0.099179, 0.113466, 0.132610, 0.162693, 0.228585, 0.318673", \
                           "0.180725, 0.190535, 0.215198, 0.247211, 0.295598, 0.396517, 0.516012");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.00999392, 0.0100392, 0.0101266, 0.0102021, 0.0102638, 0.0103146, 0.0103344", \
                           "0.00972784, 0.00978232, 0.00990368, 0.0100232, 0.01014, 0.0102512, 0.0103005", \
                           "0.00953834, 0.0095835, 0.00969568, 0.00982848, 0.00998304, 0.0101605, 0.0102469", \
                           "0.0094045, 0.00943534, 0.00951669, 0.00962624, 0.00978272, 0.0100149, 0.0101531", \
                           "0.00934645, 0.0093592, 0.00939634, 0.00945344, 0.00955168, 0.0097616, 0.00995072", \
                           "0.00948898, 0.00948398, 0.00947618, 0.00947616, 0.00949648, 0.009588, 0.0097264", \
                           "0.0101243, 0.0100938, 0.0100227, 0.0099424, 0.00984624, 0.00973424, 0.00970512");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.00151776, -0.00148643, -0.0014341, -0.00139749, -0.00136951, -0.00134776, -0.00133948", \
                           "-0.00164178, -0.00158728, -0.00148475, -0.00140452, -0.00133989, -0.0012863, -0.0012652", \
                           "-0.00180421, -0.00173645, -0.00159444, -0.00146709, -0.00135706, -0.00125965, -0.00121932", \
                           "-0.00201438, -0.00194606, -0.00178565, -0.00161646, -0.00144682, -0.00128324, -0.00121015", \
                           "-0.00225302, -0.00220867, -0.00208517, -0.0019189, -0.00169974, -0.00142264, -0.0012784", \
                           "-0.0022253, -0.00221744, -0.00218246, -0.00210794, -0.00195763, -0.00165709, -0.00143689", \
                           "-0.00157959, -0.00161379, -0.00168872, -0.00175954, -0.00180824, -0.00174733, -0.00158656");
                }
            }
        }
    }
}
