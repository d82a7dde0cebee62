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
            value : 0.000204955;
        }
        leakage_power () {
            when : "A";
            value : 0.00270776;
        }
        cell_leakage_power : 0.00145636;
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
                           "0.156618, 0.167124, 0.193522, 0.227924, 0.279854, 0.386315, 0.509230");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "PC";
                rise_power ("energy_7x7") {
                    index_1("0.010000, 0.025000, 0.050000, 0.100000, 0.250000, 0.600000, 1.500000");
                    index_2("0.000500, 0.001000, 0.002500, 0.005000, 0.010000, 0.025000, 0.050000");
                    values("0.0095351, 0.00960991, 0.00975164, 0.00986364, 0.00995418, 0.0100298, 0.0100602", \
                           "0.0092536, 0.00932013, 0.00947342, 0.0096327, 0.00979182, 0.00994572, 0.0100129", \
                           "0.00909997, 0.00914593, 0.00926354, 0.00941166, 0.00959814, 0.00982584, 0.00994194", \
                           "0.00902344, 0.00904905, 0.00912139, 0.0092232, 0.00938142, 0.00964512, 0.00981954", \
                           "0.00911596, 0.00911524, 0.00912285, 0.00914634, 0.00921132, 0.00939204, 0.00958896", \
                           "0.00958428, 0.00955206, 0.00948411, 0.0094185, 0.00935946, 0.0093438, 0.0094212", \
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
                           "-7.6388e-05, -0.000193199, -0.000454527, -0.000727483, -0.00101823, -0.00131198, -0.00139411");
                }
            }
        }
    }
}
