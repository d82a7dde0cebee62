/* oxrail__tt_025C_1v80: oxrail split-rail Bennett-clocked cells, characterised by char/characterize.tcl
   with ngspice on the extracted R+C netlists, sky130 'tt' models,
   25 C, PC = 1.80 V and NC = 0 V held (full rails), VDD = 1.80 V / VSS = 0 V bias.
   Input ramps linear, slew 20-80 %; delays 50 % -> 50 %; leakage with gmin 1e-18. */
library ("oxrail__tt_025C_1v80") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.80;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.80;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("PC", 1.80);
    voltage_map ("NC", 0);
    voltage_map ("VDD", 1.80);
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
            value : 0.000204974;
        }
        leakage_power () {
            when : "A";
            value : 0.00270777;
        }
        cell_leakage_power : 0.00145637;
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
            capacitance : 0.002513;
            rise_capacitance : 0.002582;
            fall_capacitance : 0.002445;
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
                    values("0.032270, 0.036594, 0.049162, 0.069508, 0.109520, 0.228536, 0.426408", \
                           "0.038067, 0.042336, 0.054919, 0.075438, 0.115731, 0.235092, 0.433131", \
                           "0.049167, 0.053314, 0.065680, 0.086109, 0.126485, 0.246149, 0.444400", \
                           "0.069993, 0.075277, 0.088584, 0.108706, 0.148878, 0.268638, 0.467123", \
                           "0.114147, 0.122932, 0.145085, 0.174063, 0.218280, 0.337433, 0.535914", \
                           "0.185943, 0.200189, 0.236345, 0.283711, 0.355124, 0.500722, 0.698356", \
                           "0.323023, 0.345126, 0.402491, 0.479776, 0.598625, 0.840452, 1.110012");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.027614, 0.033299, 0.050351, 0.078758, 0.135538, 0.305883, 0.589775", \
                           "0.027626, 0.033307, 0.050356, 0.078761, 0.135553, 0.305892, 0.589777", \
                           "0.029074, 0.034136, 0.050396, 0.078775, 0.135559, 0.305898, 0.589782", \
                           "0.038862, 0.042484, 0.055603, 0.080427, 0.135563, 0.305909, 0.589785", \
                           "0.065412, 0.071098, 0.085728, 0.105755, 0.148730, 0.306071, 0.589785", \
                           "0.109836, 0.119156, 0.142401, 0.172527, 0.219251, 0.342993, 0.595369", \
                           "0.187567, 0.203165, 0.242968, 0.294738, 0.371195, 0.526089, 0.724845");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.017429, 0.019283, 0.024690, 0.033512, 0.050975, 0.103131, 0.189954", \
                           "0.022694, 0.024577, 0.030058, 0.038964, 0.056505, 0.108728, 0.195579", \
                           "0.029468, 0.032180, 0.039028, 0.048243, 0.065829, 0.118115, 0.204998", \
                           "0.037240, 0.041215, 0.051276, 0.064531, 0.084753, 0.137016, 0.223908", \
                           "0.046732, 0.053342, 0.070029, 0.091935, 0.125240, 0.193743, 0.281036", \
                           "0.045175, 0.055873, 0.082981, 0.118580, 0.172579, 0.282739, 0.407015", \
                           "0.001818, 0.019262, 0.063704, 0.122465, 0.211988, 0.394647, 0.599133");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.011310, 0.013617, 0.020534, 0.032081, 0.055179, 0.124484, 0.240000", \
                           "0.012326, 0.014302, 0.020655, 0.032087, 0.055188, 0.124490, 0.240006", \
                           "0.017643, 0.019485, 0.024420, 0.033898, 0.055335, 0.124500, 0.240009", \
                           "0.026649, 0.029121, 0.035679, 0.044386, 0.061601, 0.124767, 0.240032", \
                           "0.047419, 0.051347, 0.061334, 0.074570, 0.095554, 0.145689, 0.244793", \
                           "0.084032, 0.090429, 0.106353, 0.127217, 0.159057, 0.226602, 0.309552", \
                           "0.156618, 0.167124, 0.193522, 0.227924, 0.279853, 0.386315, 0.509230");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.00953507, 0.00960988, 0.00975161, 0.00986364, 0.00995418, 0.0100298, 0.0100602", \
                           "0.00925357, 0.00932009, 0.00947338, 0.0096327, 0.00979164, 0.00994572, 0.0100129", \
                           "0.00909995, 0.00914589, 0.0092635, 0.00941166, 0.00959814, 0.00982584, 0.0099423", \
                           "0.0090234, 0.00904903, 0.00912136, 0.00922302, 0.00938124, 0.00964512, 0.00981954", \
                           "0.00911592, 0.0091152, 0.00912281, 0.00914634, 0.00921114, 0.00939204, 0.00958878", \
                           "0.00958424, 0.00955204, 0.00948409, 0.0094185, 0.00935946, 0.0093438, 0.0094212", \
                           "0.0111965, 0.0110976, 0.0108812, 0.0106493, 0.0103714, 0.00998712, 0.00975564");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.00140524, -0.00136155, -0.00128957, -0.00124056, -0.00120592, -0.00118056, -0.00117121", \
                           "-0.00164871, -0.00158257, -0.0014563, -0.001355, -0.00127498, -0.00121185, -0.00118769", \
                           "-0.00186417, -0.00179839, -0.00165143, -0.0015072, -0.00137664, -0.00126078, -0.00121314", \
                           "-0.00205148, -0.0019944, -0.00185443, -0.00170121, -0.00153103, -0.00134734, -0.00126156", \
                           "-0.00208958, -0.00207551, -0.00202268, -0.00192731, -0.00177579, -0.00152887, -0.00137709", \
                           "-0.00169855, -0.00173121, -0.00178885, -0.00182275, -0.00181075, -0.00167788, -0.00151865", \
                           "-7.63913e-05, -0.000193203, -0.000454531, -0.000727486, -0.00101824, -0.00131198, -0.00139412");
                }
            }
        }
    }
    cell ("oxrail__nand2_1") {
        area : 8.4456;
        leakage_power () {
            when : "!A&!B";
            value : 2.26943e-05;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.000263433;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.000202319;
        }
        leakage_power () {
            when : "A&B";
            value : 0.00526751;
        }
        cell_leakage_power : 0.00143899;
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
            capacitance : 0.002621;
            rise_capacitance : 0.002631;
            fall_capacitance : 0.002611;
            max_transition : 1.500000;
            related_power_pin : "PC";
            related_ground_pin : "NC";
            related_bias_pin : "VDD VSS";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002672;
            rise_capacitance : 0.002777;
            fall_capacitance : 0.002567;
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
                    values("0.033485, 0.037351, 0.048525, 0.066506, 0.101742, 0.206368, 0.380217", \
                           "0.039111, 0.042965, 0.054244, 0.072476, 0.108051, 0.213048, 0.387072", \
                           "0.049958, 0.053683, 0.064784, 0.083000, 0.118755, 0.224137, 0.398392", \
                           "0.070782, 0.075464, 0.087434, 0.105331, 0.140948, 0.246580, 0.421137", \
                           "0.115229, 0.122975, 0.142828, 0.169276, 0.210072, 0.315179, 0.489888", \
                           "0.187667, 0.200195, 0.232564, 0.275737, 0.341749, 0.477446, 0.652276", \
                           "0.325399, 0.344975, 0.396416, 0.466764, 0.576423, 0.802241, 1.055071");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.028156, 0.033153, 0.048145, 0.073123, 0.123050, 0.272843, 0.522483", \
                           "0.028169, 0.033161, 0.048152, 0.073126, 0.123066, 0.272857, 0.522486", \
                           "0.029411, 0.033851, 0.048181, 0.073146, 0.123077, 0.272857, 0.522492", \
                           "0.038975, 0.042110, 0.053515, 0.075100, 0.123080, 0.272867, 0.522499", \
                           "0.065856, 0.070793, 0.083794, 0.101696, 0.138242, 0.273686, 0.522494", \
                           "0.111003, 0.119105, 0.139680, 0.166874, 0.209460, 0.316435, 0.532083", \
                           "0.190998, 0.204480, 0.239511, 0.286173, 0.356404, 0.499699, 0.675905");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.024683, 0.027274, 0.034851, 0.047217, 0.071678, 0.144686, 0.266191", \
                           "0.029165, 0.031808, 0.039524, 0.052041, 0.076647, 0.149782, 0.271339", \
                           "0.036910, 0.039920, 0.047787, 0.060376, 0.085105, 0.158394, 0.280025", \
                           "0.046654, 0.050941, 0.062081, 0.077251, 0.102379, 0.175766, 0.297486", \
                           "0.059704, 0.066604, 0.084590, 0.108923, 0.146962, 0.228691, 0.350276", \
                           "0.062730, 0.073667, 0.102167, 0.140767, 0.200951, 0.327499, 0.474518", \
                           "0.026761, 0.044085, 0.089422, 0.151340, 0.248554, 0.453201, 0.688237");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.019805, 0.023088, 0.032940, 0.049346, 0.082155, 0.180555, 0.344543", \
                           "0.019792, 0.023045, 0.032939, 0.049356, 0.082167, 0.180560, 0.344543", \
                           "0.023625, 0.026210, 0.034517, 0.049684, 0.082185, 0.180572, 0.344552", \
                           "0.033204, 0.036331, 0.044691, 0.056945, 0.084985, 0.180583, 0.344560", \
                           "0.055395, 0.059885, 0.071507, 0.087780, 0.115138, 0.192578, 0.345116", \
                           "0.094858, 0.101775, 0.119625, 0.143643, 0.181677, 0.267674, 0.391066", \
                           "0.170456, 0.181578, 0.210378, 0.249123, 0.309122, 0.435801, 0.589187");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.0112849, 0.0113747, 0.0115443, 0.0116766, 0.0117823, 0.0118714, 0.0119074", \
                           "0.0109178, 0.0110088, 0.0112154, 0.011423, 0.011623, 0.0118076, 0.0118865", \
                           "0.0106711, 0.0107387, 0.0109132, 0.0111278, 0.0113836, 0.011675, 0.0118157", \
                           "0.0105255, 0.0105636, 0.0106735, 0.0108331, 0.0110761, 0.0114478, 0.0116723", \
                           "0.0105863, 0.0105902, 0.0106119, 0.0106591, 0.0107735, 0.0110738, 0.0113665", \
                           "0.0110817, 0.0110515, 0.0109872, 0.0109267, 0.0108801, 0.0109159, 0.0110786", \
                           "0.0128386, 0.0127425, 0.0125246, 0.0122834, 0.0119896, 0.0115864, 0.0113625");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.0013798, -0.00133781, -0.00126397, -0.00120985, -0.00116949, -0.0011388, -0.00112722", \
                           "-0.00165542, -0.00159075, -0.00146053, -0.00134898, -0.00125591, -0.00117893, -0.00114855", \
                           "-0.0019112, -0.00184284, -0.00168686, -0.00152877, -0.00137739, -0.00123941, -0.0011807", \
                           "-0.00211532, -0.002061, -0.00193118, -0.0017698, -0.00157288, -0.00134992, -0.00124274", \
                           "-0.00219805, -0.00218077, -0.00212247, -0.00202547, -0.0018608, -0.00157675, -0.00139319", \
                           "-0.0018103, -0.00183794, -0.00188784, -0.00191857, -0.0019051, -0.00176157, -0.00157595", \
                           "-0.000120711, -0.000230773, -0.000481804, -0.000750528, -0.00104536, -0.00135799, -0.00145222");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.043646, 0.047329, 0.058182, 0.075955, 0.111081, 0.215698, 0.389589", \
                           "0.049596, 0.053328, 0.064306, 0.082228, 0.117522, 0.222312, 0.396285", \
                           "0.060437, 0.064161, 0.075159, 0.093153, 0.128580, 0.233577, 0.407670", \
                           "0.083371, 0.087072, 0.097900, 0.115816, 0.151237, 0.256393, 0.430641", \
                           "0.137117, 0.143312, 0.159847, 0.183083, 0.220789, 0.325654, 0.499960", \
                           "0.224543, 0.234542, 0.261439, 0.299167, 0.359548, 0.488998, 0.662999", \
                           "0.385339, 0.401321, 0.444796, 0.506806, 0.607248, 0.822158, 1.068869");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.037102, 0.042106, 0.057111, 0.082118, 0.132127, 0.282089, 0.531905", \
                           "0.037113, 0.042117, 0.057119, 0.082123, 0.132130, 0.282090, 0.531903", \
                           "0.037144, 0.042140, 0.057144, 0.082126, 0.132134, 0.282094, 0.531904", \
                           "0.043105, 0.047243, 0.060057, 0.083004, 0.132173, 0.282109, 0.531910", \
                           "0.069924, 0.074608, 0.087235, 0.105160, 0.144348, 0.282572, 0.531913", \
                           "0.117392, 0.124797, 0.144223, 0.170587, 0.212693, 0.322095, 0.540434", \
                           "0.200952, 0.213837, 0.247358, 0.292299, 0.360876, 0.503052, 0.680249");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.029704, 0.032250, 0.039743, 0.052045, 0.076458, 0.149428, 0.270918", \
                           "0.034352, 0.036952, 0.044574, 0.056997, 0.081519, 0.154584, 0.276113", \
                           "0.041315, 0.044096, 0.051872, 0.064413, 0.089069, 0.162272, 0.283865", \
                           "0.051425, 0.054948, 0.064479, 0.078559, 0.103793, 0.177278, 0.299012", \
                           "0.067689, 0.073340, 0.088195, 0.108679, 0.141853, 0.221702, 0.344049", \
                           "0.075882, 0.085348, 0.110002, 0.143408, 0.195489, 0.306475, 0.446212", \
                           "0.045593, 0.061807, 0.103934, 0.160724, 0.248513, 0.430130, 0.637387");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.019815, 0.023094, 0.032942, 0.049347, 0.082149, 0.180554, 0.344543", \
                           "0.019867, 0.023129, 0.032947, 0.049361, 0.082163, 0.180559, 0.344541", \
                           "0.021598, 0.024536, 0.033709, 0.049532, 0.082170, 0.180572, 0.344551", \
                           "0.028168, 0.031055, 0.039451, 0.053472, 0.083846, 0.180588, 0.344565", \
                           "0.046545, 0.050092, 0.059933, 0.074673, 0.102399, 0.187746, 0.345262", \
                           "0.082539, 0.087588, 0.101154, 0.120516, 0.153290, 0.237045, 0.373060", \
                           "0.157496, 0.164911, 0.185174, 0.214006, 0.261044, 0.367867, 0.511560");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.0146235, 0.0146421, 0.0146786, 0.0147082, 0.0147353, 0.0147587, 0.014767", \
                           "0.0143593, 0.0143914, 0.0144632, 0.0145359, 0.0146079, 0.014677, 0.0147051", \
                           "0.0141446, 0.0141764, 0.0142565, 0.014351, 0.0144619, 0.0145885, 0.0146488", \
                           "0.0139879, 0.0140103, 0.0140722, 0.0141563, 0.0142781, 0.0144572, 0.0145629", \
                           "0.0139962, 0.0139991, 0.0140119, 0.0140377, 0.0141005, 0.0142567, 0.014402", \
                           "0.0144086, 0.0143888, 0.014342, 0.0142909, 0.01424, 0.014222, 0.014283", \
                           "0.0159956, 0.0159352, 0.0157826, 0.0155898, 0.0153284, 0.0149319, 0.0146741");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.00129309, -0.0012654, -0.00121679, -0.00118073, -0.00115338, -0.00113219, -0.00112407", \
                           "-0.00151415, -0.00146494, -0.00136848, -0.00128733, -0.00121961, -0.00116312, -0.00114064", \
                           "-0.00173787, -0.00167995, -0.0015543, -0.00143224, -0.00131667, -0.00121022, -0.0011654", \
                           "-0.00195637, -0.00190769, -0.00178363, -0.0016413, -0.00147887, -0.00130106, -0.0012167", \
                           "-0.00212499, -0.00209552, -0.00202383, -0.00191961, -0.00175797, -0.00150452, -0.00134626", \
                           "-0.00206021, -0.002056, -0.00203728, -0.00200149, -0.00192222, -0.00172523, -0.00153671", \
                           "-0.00103798, -0.00110297, -0.00124446, -0.00138259, -0.00151385, -0.00160275, -0.00157042");
                }
            }
        }
    }
    cell ("oxrail__nor2_1") {
        area : 8.4456;
        leakage_power () {
            when : "!A&!B";
            value : 0.00062132;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0051727;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.000274782;
        }
        leakage_power () {
            when : "A&B";
            value : 0.00515644;
        }
        cell_leakage_power : 0.00280631;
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
            capacitance : 0.003789;
            rise_capacitance : 0.003873;
            fall_capacitance : 0.003705;
            max_transition : 1.500000;
            related_power_pin : "PC";
            related_ground_pin : "NC";
            related_bias_pin : "VDD VSS";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.003040;
            rise_capacitance : 0.003231;
            fall_capacitance : 0.002850;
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
                    values("0.076219, 0.083112, 0.103265, 0.135968, 0.200211, 0.390933, 0.707750", \
                           "0.081037, 0.087865, 0.108022, 0.140967, 0.205693, 0.397113, 0.714306", \
                           "0.091175, 0.097883, 0.117785, 0.150570, 0.215376, 0.407326, 0.724960", \
                           "0.111078, 0.117735, 0.137403, 0.169873, 0.234387, 0.426436, 0.744514", \
                           "0.159048, 0.167363, 0.190485, 0.225022, 0.289251, 0.480750, 0.798902", \
                           "0.236110, 0.248556, 0.281631, 0.328431, 0.407694, 0.606805, 0.924838", \
                           "0.371274, 0.391362, 0.444681, 0.518698, 0.636980, 0.901023, 1.249306");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.058178, 0.067034, 0.093542, 0.137661, 0.225754, 0.489528, 0.928864", \
                           "0.058229, 0.067068, 0.093591, 0.137720, 0.225766, 0.489510, 0.928851", \
                           "0.058291, 0.067128, 0.093614, 0.137734, 0.225794, 0.489543, 0.928871", \
                           "0.059160, 0.067749, 0.093866, 0.137785, 0.225813, 0.489552, 0.928872", \
                           "0.075997, 0.083579, 0.105751, 0.145178, 0.228128, 0.489551, 0.928870", \
                           "0.116413, 0.124978, 0.149569, 0.188502, 0.262433, 0.500385, 0.928902", \
                           "0.206141, 0.217132, 0.248298, 0.295357, 0.379046, 0.603691, 0.981424");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.019726, 0.021419, 0.026230, 0.033740, 0.047923, 0.088539, 0.154863", \
                           "0.025548, 0.027146, 0.031805, 0.039228, 0.053373, 0.093985, 0.160313", \
                           "0.034948, 0.036754, 0.041659, 0.048763, 0.062728, 0.103304, 0.169636", \
                           "0.047053, 0.049702, 0.056539, 0.066230, 0.081927, 0.122224, 0.188521", \
                           "0.065906, 0.070041, 0.081089, 0.096745, 0.122123, 0.177517, 0.245805", \
                           "0.079501, 0.085961, 0.103480, 0.128437, 0.169133, 0.257904, 0.362113", \
                           "0.062460, 0.072845, 0.101173, 0.141857, 0.208623, 0.355021, 0.526531");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.016343, 0.018215, 0.023662, 0.032484, 0.049843, 0.101785, 0.188705", \
                           "0.016188, 0.017924, 0.023145, 0.032128, 0.049683, 0.101759, 0.188701", \
                           "0.020271, 0.021534, 0.025796, 0.033313, 0.049671, 0.101723, 0.188708", \
                           "0.029370, 0.031351, 0.036101, 0.042793, 0.055936, 0.102486, 0.188722", \
                           "0.049704, 0.052638, 0.060081, 0.070618, 0.087700, 0.126924, 0.197774", \
                           "0.085676, 0.090315, 0.102532, 0.119253, 0.145638, 0.202765, 0.271941", \
                           "0.155317, 0.163346, 0.184248, 0.212460, 0.256183, 0.347549, 0.453410");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.0198322, 0.019894, 0.0200205, 0.0201379, 0.0202478, 0.020344, 0.0203814", \
                           "0.0195255, 0.0195793, 0.0197122, 0.0198659, 0.0200363, 0.0202244, 0.020313", \
                           "0.0193514, 0.0193896, 0.0194891, 0.0196223, 0.0198086, 0.0200696, 0.0202176", \
                           "0.0192296, 0.0192569, 0.0193264, 0.0194209, 0.01957, 0.0198473, 0.0200556", \
                           "0.0191083, 0.0191279, 0.0191767, 0.0192397, 0.0193342, 0.0195341, 0.0197514", \
                           "0.0190764, 0.0190849, 0.019109, 0.0191444, 0.0192011, 0.019323, 0.019467", \
                           "0.0199701, 0.0199157, 0.0198009, 0.01969, 0.0195806, 0.019478, 0.0194562");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.00235508, -0.00235332, -0.00235001, -0.0023474, -0.00234527, -0.00234344, -0.00234274", \
                           "-0.00255488, -0.00254639, -0.002529, -0.00251332, -0.00249932, -0.00248668, -0.00248152", \
                           "-0.00277425, -0.00275711, -0.00271629, -0.00267619, -0.00263488, -0.00259646, -0.00257951", \
                           "-0.00303973, -0.00301442, -0.00295049, -0.00287433, -0.00279209, -0.00270985, -0.00266758", \
                           "-0.00328068, -0.00326331, -0.00321268, -0.00313627, -0.00303115, -0.00287372, -0.00278122", \
                           "-0.00300902, -0.00301999, -0.00304119, -0.00305401, -0.0030384, -0.00294736, -0.00285044", \
                           "-0.0012664, -0.00132387, -0.00147354, -0.00166644, -0.00192472, -0.00227358, -0.00245023");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.052484, 0.059493, 0.079888, 0.112796, 0.177203, 0.368060, 0.684936", \
                           "0.055949, 0.062855, 0.083242, 0.116449, 0.181444, 0.373131, 0.690448", \
                           "0.065024, 0.071725, 0.091741, 0.124737, 0.189826, 0.382140, 0.699974", \
                           "0.086152, 0.092372, 0.111665, 0.144170, 0.208848, 0.401242, 0.719584", \
                           "0.135769, 0.145687, 0.171654, 0.207376, 0.270791, 0.462030, 0.780239", \
                           "0.213742, 0.229062, 0.269381, 0.324685, 0.412046, 0.609702, 0.926294", \
                           "0.360680, 0.383198, 0.443681, 0.528948, 0.666297, 0.961829, 1.310353");
                }
                rise_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.057721, 0.066718, 0.093429, 0.137637, 0.225753, 0.489528, 0.928864", \
                           "0.057389, 0.066477, 0.093380, 0.137678, 0.225765, 0.489513, 0.928851", \
                           "0.056536, 0.065805, 0.093122, 0.137631, 0.225790, 0.489543, 0.928857", \
                           "0.061085, 0.068907, 0.093424, 0.137087, 0.225782, 0.489552, 0.928873", \
                           "0.087218, 0.095834, 0.116799, 0.151405, 0.229241, 0.489549, 0.928874", \
                           "0.130301, 0.141993, 0.172664, 0.215361, 0.284766, 0.504374, 0.928856", \
                           "0.205816, 0.223425, 0.270259, 0.334779, 0.436484, 0.659943, 1.004393");
                }
                cell_fall ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.016451, 0.017880, 0.022027, 0.028750, 0.042007, 0.081499, 0.147187", \
                           "0.021889, 0.023355, 0.027568, 0.034370, 0.047704, 0.087272, 0.152992", \
                           "0.028401, 0.030587, 0.036221, 0.043769, 0.057144, 0.096773, 0.162526", \
                           "0.035638, 0.038906, 0.047204, 0.058349, 0.075538, 0.115760, 0.181516", \
                           "0.043475, 0.048885, 0.062805, 0.081439, 0.110067, 0.169271, 0.238803", \
                           "0.039265, 0.048022, 0.070587, 0.100847, 0.147442, 0.243356, 0.351739", \
                           "-0.009331, 0.005120, 0.042457, 0.092518, 0.169665, 0.328849, 0.508072");
                }
                fall_transition ("del_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.009983, 0.011722, 0.016938, 0.025646, 0.043067, 0.095338, 0.182463", \
                           "0.011056, 0.012485, 0.017198, 0.025666, 0.043077, 0.095346, 0.182471", \
                           "0.016112, 0.017568, 0.021346, 0.028177, 0.043737, 0.095354, 0.182479", \
                           "0.024575, 0.026475, 0.031719, 0.039110, 0.051635, 0.096796, 0.182495", \
                           "0.043963, 0.047190, 0.055376, 0.066429, 0.084124, 0.123640, 0.192869", \
                           "0.079379, 0.084490, 0.097572, 0.115025, 0.142054, 0.199735, 0.269261", \
                           "0.150753, 0.159265, 0.180943, 0.209593, 0.253496, 0.344806, 0.450619");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.0121743, 0.0122536, 0.0124141, 0.012559, 0.0126911, 0.0128052, 0.0128515", \
                           "0.0118123, 0.011881, 0.0120479, 0.0122371, 0.0124439, 0.0126684, 0.0127746", \
                           "0.0116179, 0.0116647, 0.011788, 0.0119518, 0.012177, 0.0124868, 0.0126607", \
                           "0.0115259, 0.0115517, 0.011624, 0.0117306, 0.0119054, 0.0122317, 0.0124765", \
                           "0.0116372, 0.0116361, 0.0116404, 0.0116633, 0.0117254, 0.0119156, 0.0121511", \
                           "0.0122232, 0.0121927, 0.0121235, 0.0120494, 0.0119709, 0.0119205, 0.0119779", \
                           "0.014184, 0.0140912, 0.0138803, 0.0136418, 0.0133362, 0.0128677, 0.0125415");
                }
                fall_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("-0.0020353, -0.00198131, -0.00188696, -0.00181838, -0.00176523, -0.00172365, -0.00170778", \
                           "-0.00222631, -0.00214679, -0.00198706, -0.00185191, -0.00173833, -0.00164134, -0.00160254", \
                           "-0.00244789, -0.00236178, -0.00216814, -0.00197687, -0.00179703, -0.00162983, -0.00155812", \
                           "-0.00268933, -0.00261508, -0.00242737, -0.00220752, -0.00196101, -0.00169802, -0.00157385", \
                           "-0.00282344, -0.00279365, -0.00269588, -0.00253791, -0.00229086, -0.00191853, -0.00169843", \
                           "-0.00232749, -0.00235753, -0.0024098, -0.0024293, -0.00237355, -0.00212386, -0.0018722", \
                           "-0.000190476, -0.000301507, -0.000567157, -0.000870494, -0.00121862, -0.00157323, -0.00164509");
                }
            }
        }
    }
}
