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
            value : 0.00668259;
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
                    values("0.00788173, 0.00792467, 0.00799853, 0.00805216, 0.0080928, 0.00812672, 0.00813952", \
                           "0.00767725, 0.00772941, 0.00783696, 0.00793312, 0.00801648, 0.00808896, 0.00811824", \
                           "0.00752718, 0.00757186, 0.00767707, 0.00779104, 0.00791104, 0.0080328, 0.00808688", \
                           "0.00741709, 0.00744866, 0.00752822, 0.00762992, 0.00776304, 0.00793552, 0.00802816", \
                           "0.00737131, 0.00738403, 0.00742053, 0.00747712, 0.0075712, 0.00775312, 0.00789552", \
                           "0.00747149, 0.0074675, 0.00746358, 0.00746992, 0.0074976, 0.00759552, 0.00772336", \
                           "0.00795101, 0.0079213, 0.00785608, 0.007788, 0.00771504, 0.00764864, 0.00765568");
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
                           "-0.00111961, -0.00115153, -0.00121985, -0.00128404, -0.00133515, -0.00132733, -0.00124395");
                }
            }
        }
    }
}
