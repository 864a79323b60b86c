library ("envat__ss_100C_1v60") {
    comment : "envat lib: ngspice on the netlists of signoff extract with the kit's combined models, ss section; inputs ramp rail to rail in slew / 0.6";
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VPWR", 1.6);
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
        index_2 ("0, 0.5, 1");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "ramp";
        index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
        index_2 ("0, 0.5, 1");
        values ("0, 0.00833333, 0.0166667", \
            "0, 0.0416667, 0.0833333", \
            "0, 0.1, 0.2", \
            "0, 0.208333, 0.416667", \
            "0, 0.416667, 0.833333");
    }
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
        index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
    }
    power_lut_template ("energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
        index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
    }
    cell ("rep_hvt_x8") {
        leakage_power () {
            value : 0.0252402;
            when : "!A";
        }
        leakage_power () {
            value : 0.0225013;
            when : "A";
        }
        area : 30.0288;
        cell_leakage_power : 0.0238707;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0365207;
            rise_capacitance : 0.0365491;
            fall_capacitance : 0.0364924;
            max_transition : 0.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.25;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0868109, 0.106969, 0.152885, 0.255561, 0.409093", \
                        "0.084039, 0.103715, 0.150597, 0.254336, 0.40837", \
                        "0.0835695, 0.102505, 0.148913, 0.252982, 0.407389", \
                        "0.0838737, 0.102225, 0.14809, 0.251759, 0.406169", \
                        "0.0852389, 0.103015, 0.148064, 0.251316, 0.405498");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0222811, -0.0369005, -0.0793267, -0.180603, -0.333797", \
                        "-0.0286055, -0.0437382, -0.0844672, -0.183495, -0.335541", \
                        "-0.030868, -0.0471126, -0.0886926, -0.186987, -0.337954", \
                        "-0.0315062, -0.0485665, -0.0914188, -0.190465, -0.341037", \
                        "-0.0306966, -0.0484314, -0.092421, -0.192885, -0.344089");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0237482, 0.0313749, 0.0480917, 0.0852158, 0.140608", \
                        "0.0416488, 0.0497971, 0.0669948, 0.104563, 0.160168", \
                        "0.0649545, 0.0788833, 0.101517, 0.139271, 0.194956", \
                        "0.0954524, 0.117332, 0.152892, 0.203496, 0.259539", \
                        "0.136515, 0.170774, 0.225996, 0.303695, 0.380893");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0126614, 0.0218872, 0.045554, 0.099623, 0.179762", \
                        "0.0170047, 0.0241202, 0.0462982, 0.0999492, 0.179902", \
                        "0.0309753, 0.0387392, 0.0545552, 0.10112, 0.179762", \
                        "0.0517916, 0.0624092, 0.082337, 0.118325, 0.18498", \
                        "0.0852603, 0.101135, 0.128421, 0.171772, 0.224537");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0340034, 0.0464556, 0.0737112, 0.13283, 0.220421", \
                        "0.0473987, 0.059499, 0.0874775, 0.147686, 0.235826", \
                        "0.0693142, 0.0861383, 0.115713, 0.176043, 0.264663", \
                        "0.0955915, 0.120656, 0.164249, 0.230903, 0.319426", \
                        "0.128071, 0.16534, 0.229501, 0.326173, 0.426998");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0186529, 0.0327842, 0.0681204, 0.148562, 0.26892", \
                        "0.0196478, 0.0327092, 0.0680613, 0.148532, 0.268902", \
                        "0.0326602, 0.0435856, 0.0714064, 0.148309, 0.268669", \
                        "0.0523448, 0.0679263, 0.0966884, 0.158243, 0.269346", \
                        "0.0829139, 0.105183, 0.144528, 0.207932, 0.297108");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("rep_lvt_x8") {
        leakage_power () {
            value : 0.136477;
            when : "!A";
        }
        leakage_power () {
            value : 317.606;
            when : "A";
        }
        area : 27.5264;
        cell_leakage_power : 158.871;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0445647;
            rise_capacitance : 0.0446018;
            fall_capacitance : 0.0445276;
            max_transition : 0.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.25;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.105043, 0.126745, 0.17342, 0.276271, 0.429638", \
                        "0.106528, 0.125445, 0.171852, 0.275364, 0.429178", \
                        "0.111363, 0.128519, 0.173118, 0.275638, 0.429239", \
                        "0.122171, 0.137478, 0.179449, 0.279486, 0.431543", \
                        "0.145179, 0.158152, 0.196471, 0.292137, 0.440806");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0486514, -0.0617852, -0.10214, -0.202342, -0.355199", \
                        "-0.0565428, -0.0706762, -0.109447, -0.206572, -0.3577", \
                        "-0.0568158, -0.0734818, -0.114348, -0.210957, -0.360757", \
                        "-0.0491949, -0.0686168, -0.113634, -0.213162, -0.36327", \
                        "-0.0286607, -0.0508758, -0.101162, -0.207207, -0.360931");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0257563, 0.0366109, 0.0591203, 0.108377, 0.181615", \
                        "0.0355368, 0.0483073, 0.070877, 0.120248, 0.193592", \
                        "0.0373338, 0.0581557, 0.0918837, 0.142943, 0.21607", \
                        "0.0345586, 0.0618429, 0.110073, 0.182395, 0.258879", \
                        "0.0240226, 0.0581078, 0.121087, 0.222797, 0.330431");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0163156, 0.0296122, 0.0637578, 0.140663, 0.254748", \
                        "0.0264555, 0.0345519, 0.064477, 0.140655, 0.254751", \
                        "0.0403175, 0.0573239, 0.0810201, 0.144366, 0.254668", \
                        "0.0547096, 0.0781348, 0.118049, 0.174817, 0.267918", \
                        "0.0807906, 0.109235, 0.163314, 0.246194, 0.331011");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.033169, 0.0441464, 0.0677765, 0.117775, 0.191357", \
                        "0.0439047, 0.054516, 0.0786627, 0.129869, 0.204128", \
                        "0.0600582, 0.0758088, 0.103496, 0.154763, 0.229554", \
                        "0.0804345, 0.102791, 0.142134, 0.204245, 0.278922", \
                        "0.111034, 0.141623, 0.195634, 0.281307, 0.375003");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.011365, 0.0233247, 0.0535001, 0.122255, 0.225368", \
                        "0.0121362, 0.0232563, 0.0534196, 0.122344, 0.225374", \
                        "0.0223569, 0.0340236, 0.0579333, 0.122281, 0.225378", \
                        "0.0381225, 0.0542775, 0.0831841, 0.136652, 0.228683", \
                        "0.065168, 0.0872096, 0.12529, 0.187757, 0.265649");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("rep_mix30_x8") {
        leakage_power () {
            value : 0.0586169;
            when : "!A";
        }
        leakage_power () {
            value : 93.4222;
            when : "A";
        }
        area : 32.5312;
        cell_leakage_power : 46.7404;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0395123;
            rise_capacitance : 0.0395397;
            fall_capacitance : 0.0394849;
            max_transition : 0.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.25;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0941433, 0.114663, 0.1608, 0.263562, 0.417036", \
                        "0.0922972, 0.11177, 0.158577, 0.262336, 0.416338", \
                        "0.0934795, 0.111828, 0.157677, 0.261371, 0.415625", \
                        "0.0969416, 0.114377, 0.158941, 0.261481, 0.415298", \
                        "0.104908, 0.121261, 0.164093, 0.264757, 0.417096");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0287365, -0.0428753, -0.0847597, -0.185766, -0.338882", \
                        "-0.0358143, -0.0506005, -0.0906858, -0.189117, -0.340878", \
                        "-0.0377035, -0.0539979, -0.0952933, -0.193009, -0.34358", \
                        "-0.0361514, -0.053878, -0.097274, -0.196355, -0.3467", \
                        "-0.029617, -0.0488346, -0.0947675, -0.196789, -0.348626");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0249139, 0.0332373, 0.0513205, 0.0913863, 0.151198", \
                        "0.0410202, 0.0499329, 0.0684009, 0.108901, 0.16889", \
                        "0.0589782, 0.0746372, 0.0998705, 0.140678, 0.200737", \
                        "0.0777455, 0.102719, 0.14267, 0.199035, 0.259833", \
                        "0.095609, 0.133643, 0.196087, 0.283262, 0.368987");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0140722, 0.0242202, 0.0503344, 0.109814, 0.197716", \
                        "0.0194915, 0.026992, 0.0511051, 0.110126, 0.197964", \
                        "0.0363983, 0.0449509, 0.0615852, 0.111884, 0.197901", \
                        "0.0612785, 0.0736292, 0.094968, 0.133451, 0.205258", \
                        "0.0985504, 0.11913, 0.151076, 0.197641, 0.253667");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0346438, 0.0466474, 0.0726968, 0.128773, 0.211658", \
                        "0.0470037, 0.0586415, 0.085411, 0.142662, 0.226167", \
                        "0.0673824, 0.0836825, 0.112463, 0.169796, 0.253841", \
                        "0.0920724, 0.11586, 0.157908, 0.222852, 0.30667", \
                        "0.124664, 0.158748, 0.218936, 0.312141, 0.410848");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.017029, 0.0304526, 0.0641377, 0.14068, 0.255295", \
                        "0.0178674, 0.0303916, 0.064063, 0.140722, 0.255202", \
                        "0.0303554, 0.041499, 0.0677649, 0.140606, 0.255246", \
                        "0.0493193, 0.0647979, 0.0934358, 0.151932, 0.256581", \
                        "0.0795749, 0.101195, 0.139691, 0.202885, 0.287575");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("rep_svtup_x8") {
        leakage_power () {
            value : 0.136477;
            when : "!A";
        }
        leakage_power () {
            value : 0.0404347;
            when : "A";
        }
        area : 47.5456;
        cell_leakage_power : 0.0884559;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0517656;
            rise_capacitance : 0.0518086;
            fall_capacitance : 0.0517225;
            max_transition : 0.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.25;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.122792, 0.143333, 0.189778, 0.292689, 0.446182", \
                        "0.118821, 0.138781, 0.186334, 0.290755, 0.445034", \
                        "0.118474, 0.137462, 0.184274, 0.288879, 0.443781", \
                        "0.119627, 0.137852, 0.183679, 0.287748, 0.442449", \
                        "0.122707, 0.14015, 0.184734, 0.28779, 0.442287");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0331946, -0.0472089, -0.0882608, -0.188487, -0.341236", \
                        "-0.0417474, -0.0567731, -0.0965904, -0.193809, -0.344615", \
                        "-0.044613, -0.0609335, -0.102293, -0.19939, -0.348895", \
                        "-0.0448107, -0.0620954, -0.105122, -0.203938, -0.353621", \
                        "-0.0424007, -0.0605074, -0.105039, -0.205944, -0.357134");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0247762, 0.0302827, 0.0417442, 0.0661464, 0.102627", \
                        "0.0414096, 0.0475594, 0.0596562, 0.084718, 0.121683", \
                        "0.0632769, 0.0738927, 0.0920623, 0.119577, 0.15683", \
                        "0.0925348, 0.109097, 0.137633, 0.17947, 0.221977", \
                        "0.132914, 0.158165, 0.202131, 0.266678, 0.331074");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0121081, 0.0180152, 0.0334065, 0.0695129, 0.124431", \
                        "0.0166659, 0.0210822, 0.034869, 0.0705919, 0.125333", \
                        "0.0309086, 0.0364213, 0.0471958, 0.0755638, 0.126273", \
                        "0.0520821, 0.0597729, 0.0747063, 0.100148, 0.1401", \
                        "0.0852821, 0.0969907, 0.118024, 0.152178, 0.190914");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0392499, 0.0500838, 0.0736967, 0.123964, 0.197852", \
                        "0.0500272, 0.0603483, 0.0843391, 0.135754, 0.210454", \
                        "0.0685504, 0.0827284, 0.109083, 0.160302, 0.235435", \
                        "0.0886047, 0.109028, 0.147388, 0.209159, 0.283965", \
                        "0.110863, 0.139724, 0.194193, 0.282125, 0.377599");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0214569, 0.0334236, 0.0637254, 0.133003, 0.237133", \
                        "0.0222041, 0.0334362, 0.0636638, 0.13302, 0.236866", \
                        "0.0358287, 0.0456861, 0.068991, 0.133011, 0.236664", \
                        "0.0551757, 0.0691489, 0.0964941, 0.148706, 0.240466", \
                        "0.084015, 0.10346, 0.140769, 0.202978, 0.279829");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("rep_svtdn_x8") {
        leakage_power () {
            value : 0.0203689;
            when : "!A";
        }
        leakage_power () {
            value : 202.578;
            when : "A";
        }
        area : 20.0192;
        cell_leakage_power : 101.299;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0316051;
            rise_capacitance : 0.0316245;
            fall_capacitance : 0.0315857;
            max_transition : 0.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.25;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0735362, 0.094463, 0.140456, 0.243068, 0.396453", \
                        "0.0739085, 0.092923, 0.139149, 0.242365, 0.3961", \
                        "0.076487, 0.0942, 0.139231, 0.242077, 0.395828", \
                        "0.0824119, 0.098847, 0.14227, 0.24354, 0.396562", \
                        "0.0952872, 0.110024, 0.151207, 0.249926, 0.400794");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0321346, -0.0462896, -0.0885162, -0.189868, -0.343134", \
                        "-0.0378245, -0.0521179, -0.092447, -0.19188, -0.344289", \
                        "-0.038859, -0.055033, -0.0959828, -0.194319, -0.345797", \
                        "-0.0351997, -0.0536752, -0.0972317, -0.196388, -0.347431", \
                        "-0.0240314, -0.0449607, -0.0925036, -0.195271, -0.347567");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.029474, 0.0458511, 0.0802697, 0.156058, 0.269072", \
                        "0.0403505, 0.0569983, 0.0914374, 0.16754, 0.280612", \
                        "0.0439073, 0.0718609, 0.11396, 0.189797, 0.302904", \
                        "0.040613, 0.0796777, 0.142548, 0.232506, 0.345229", \
                        "0.0271205, 0.0773758, 0.164314, 0.294502, 0.427875");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0199445, 0.0402416, 0.0919205, 0.209478, 0.385711", \
                        "0.0269894, 0.0423063, 0.0920483, 0.209476, 0.385191", \
                        "0.0437028, 0.0648705, 0.101452, 0.209655, 0.385535", \
                        "0.0588013, 0.0911087, 0.141086, 0.22845, 0.388121", \
                        "0.083263, 0.125724, 0.197859, 0.298983, 0.430913");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0333979, 0.0466472, 0.075036, 0.136902, 0.228905", \
                        "0.0453317, 0.0586825, 0.0879968, 0.150736, 0.243024", \
                        "0.0647128, 0.084001, 0.115761, 0.178974, 0.271681", \
                        "0.0899142, 0.118273, 0.164449, 0.233928, 0.326644", \
                        "0.128134, 0.168188, 0.233759, 0.331925, 0.434992");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.011334, 0.0259233, 0.0629997, 0.148054, 0.275564", \
                        "0.0119018, 0.0259584, 0.0630204, 0.147987, 0.275551", \
                        "0.0217624, 0.0352787, 0.0655332, 0.147924, 0.275473", \
                        "0.0375988, 0.0564825, 0.0887384, 0.155999, 0.275449", \
                        "0.0647359, 0.0911165, 0.133597, 0.201979, 0.299856");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("envat_tap") {
        area : 2.5024;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
    cell ("envat_tie") {
        area : 7.5072;
        cell_leakage_power : 0;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("HI") {
            direction : "output";
            function : "1";
            power_down_function : "!VPWR";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            power_down_function : "VGND";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("envat_fill_1") {
        area : 2.5024;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
    cell ("envat_fill_2") {
        area : 5.0048;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
    cell ("envat_fill_4") {
        area : 10.0096;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
    cell ("envat_stack_lvt_x8") {
        leakage_power () {
            value : 0.272945;
            when : "!A0&!A1";
        }
        leakage_power () {
            value : 317.729;
            when : "!A0&A1";
        }
        leakage_power () {
            value : 317.743;
            when : "A0&!A1";
        }
        leakage_power () {
            value : 635.198;
            when : "A0&A1";
        }
        area : 110.106;
        cell_leakage_power : 317.736;
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A0") {
            direction : "input";
            capacitance : 0.0446437;
            rise_capacitance : 0.0446856;
            fall_capacitance : 0.0446017;
            max_transition : 0.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0446149;
            rise_capacitance : 0.0446548;
            fall_capacitance : 0.044575;
            max_transition : 0.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y0") {
            direction : "output";
            function : "(!A0)";
            max_capacitance : 0.25;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A0";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.105104, 0.126973, 0.173738, 0.276617, 0.430042", \
                        "0.106743, 0.125688, 0.172123, 0.275686, 0.42953", \
                        "0.111679, 0.128827, 0.173399, 0.275952, 0.429597", \
                        "0.122522, 0.137818, 0.179768, 0.279803, 0.431892", \
                        "0.145474, 0.158464, 0.196797, 0.292421, 0.441159");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0488066, -0.0618767, -0.102166, -0.202347, -0.355202", \
                        "-0.0565662, -0.0706945, -0.109452, -0.206573, -0.357698", \
                        "-0.0567657, -0.0734664, -0.114345, -0.210963, -0.360766", \
                        "-0.0490644, -0.0685341, -0.113596, -0.21316, -0.36328", \
                        "-0.0285494, -0.0507701, -0.101099, -0.207204, -0.361009");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0256353, 0.0365699, 0.0590766, 0.108325, 0.181528", \
                        "0.0354691, 0.0482775, 0.0708215, 0.120219, 0.193569", \
                        "0.0373482, 0.0581615, 0.0918728, 0.142918, 0.216088", \
                        "0.0346758, 0.061976, 0.110146, 0.182443, 0.258893", \
                        "0.0242503, 0.0583364, 0.121202, 0.222867, 0.330579");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0163727, 0.0294983, 0.0636187, 0.140731, 0.254969", \
                        "0.026481, 0.0344923, 0.06442, 0.140722, 0.254974", \
                        "0.0405489, 0.057386, 0.0809961, 0.144531, 0.254789", \
                        "0.0550748, 0.0783341, 0.118085, 0.174994, 0.268006", \
                        "0.08119, 0.109536, 0.163767, 0.246312, 0.331125");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0332076, 0.0443647, 0.0681834, 0.118459, 0.19241", \
                        "0.0439984, 0.0547202, 0.0790384, 0.13052, 0.205153", \
                        "0.0602349, 0.0760989, 0.103868, 0.155388, 0.230612", \
                        "0.080797, 0.103235, 0.14267, 0.204896, 0.279937", \
                        "0.111757, 0.142345, 0.196376, 0.282179, 0.376091");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0115177, 0.0236198, 0.0539586, 0.123219, 0.226946", \
                        "0.0122418, 0.0235233, 0.0538712, 0.123165, 0.226819", \
                        "0.0226487, 0.0343329, 0.0583362, 0.123068, 0.227009", \
                        "0.0386392, 0.0547021, 0.0835709, 0.137299, 0.230056", \
                        "0.0658958, 0.0877942, 0.12577, 0.188428, 0.266648");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y1") {
            direction : "output";
            function : "(!A1)";
            max_capacitance : 0.25;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "A1";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.104822, 0.126818, 0.173573, 0.276434, 0.429846", \
                        "0.10648, 0.12545, 0.171922, 0.275486, 0.429264", \
                        "0.111428, 0.12854, 0.173141, 0.275718, 0.429353", \
                        "0.12235, 0.137562, 0.179434, 0.279517, 0.431564", \
                        "0.145349, 0.158209, 0.196425, 0.292021, 0.44074");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0487564, -0.0616538, -0.10175, -0.201868, -0.354703", \
                        "-0.05645, -0.0704808, -0.109098, -0.206116, -0.35721", \
                        "-0.0567379, -0.0733585, -0.114107, -0.210578, -0.360323", \
                        "-0.0491883, -0.0685989, -0.113538, -0.212923, -0.362943", \
                        "-0.0289045, -0.051063, -0.101298, -0.207195, -0.360863");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0259185, 0.0371978, 0.0602817, 0.110696, 0.185581", \
                        "0.0357731, 0.0487867, 0.0718769, 0.12245, 0.197519", \
                        "0.0375565, 0.0587234, 0.092969, 0.144985, 0.219861", \
                        "0.035032, 0.0626034, 0.11134, 0.184616, 0.262385", \
                        "0.0248898, 0.0592048, 0.122667, 0.225448, 0.334381");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0167708, 0.0302072, 0.0651867, 0.143989, 0.2608", \
                        "0.0268829, 0.0350626, 0.0658266, 0.143991, 0.260717", \
                        "0.0411683, 0.058426, 0.0822102, 0.147575, 0.260677", \
                        "0.0555113, 0.0791296, 0.119602, 0.177764, 0.273185", \
                        "0.0817797, 0.110322, 0.16517, 0.249104, 0.335774");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.033336, 0.0447139, 0.0689482, 0.120042, 0.195035", \
                        "0.0441324, 0.0550339, 0.0798024, 0.132099, 0.207823", \
                        "0.0604899, 0.0765479, 0.104595, 0.156901, 0.233214", \
                        "0.0811979, 0.103873, 0.143684, 0.206403, 0.282456", \
                        "0.112385, 0.143301, 0.197724, 0.284129, 0.378749");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0114079, 0.0237362, 0.0547097, 0.124942, 0.230333", \
                        "0.0121246, 0.0236592, 0.0546356, 0.125065, 0.23044", \
                        "0.0225601, 0.0344305, 0.0589222, 0.124978, 0.230396", \
                        "0.0386589, 0.0549608, 0.0841411, 0.138775, 0.2332", \
                        "0.0661354, 0.0882879, 0.126569, 0.189778, 0.269275");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
