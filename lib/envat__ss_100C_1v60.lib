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
        index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
    }
    power_lut_template ("energy_template") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
        index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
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
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0868109, 0.126912, 0.191488, 0.255561, 0.409093", \
                        "0.084039, 0.124078, 0.189751, 0.254336, 0.40837", \
                        "0.0835695, 0.122541, 0.18815, 0.252982, 0.407389", \
                        "0.0838737, 0.12192, 0.187094, 0.251759, 0.406169", \
                        "0.0852389, 0.122262, 0.186803, 0.251316, 0.405498");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0222811, -0.0546437, -0.117081, -0.180603, -0.333797", \
                        "-0.0286055, -0.0608018, -0.121088, -0.183495, -0.335541", \
                        "-0.030868, -0.0647949, -0.125151, -0.186987, -0.337954", \
                        "-0.0315062, -0.0668897, -0.128401, -0.190465, -0.341037", \
                        "-0.0306966, -0.0673128, -0.130079, -0.192885, -0.344089");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0237482, 0.038678, 0.062043, 0.0852158, 0.140608", \
                        "0.0416488, 0.0573348, 0.0811867, 0.104563, 0.160168", \
                        "0.0649545, 0.0898503, 0.115919, 0.139271, 0.194956", \
                        "0.0954524, 0.134628, 0.174739, 0.203496, 0.259539", \
                        "0.136515, 0.197724, 0.259886, 0.303695, 0.380893");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0126614, 0.0320108, 0.0659301, 0.099623, 0.179762", \
                        "0.0170047, 0.0331575, 0.0663951, 0.0999492, 0.179902", \
                        "0.0309753, 0.0452764, 0.0708434, 0.10112, 0.179762", \
                        "0.0517916, 0.0716389, 0.0957209, 0.118325, 0.18498", \
                        "0.0852603, 0.114123, 0.14665, 0.171772, 0.224537");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0340034, 0.058431, 0.0960658, 0.13283, 0.220421", \
                        "0.0473987, 0.0717529, 0.110371, 0.147686, 0.235826", \
                        "0.0693142, 0.100141, 0.138539, 0.176043, 0.264663", \
                        "0.0955915, 0.141557, 0.192335, 0.230903, 0.319426", \
                        "0.128071, 0.195916, 0.270743, 0.326173, 0.426998");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0186529, 0.0479284, 0.0982946, 0.148562, 0.26892", \
                        "0.0196478, 0.0478607, 0.0982929, 0.148532, 0.268902", \
                        "0.0326602, 0.0545827, 0.0989126, 0.148309, 0.268669", \
                        "0.0523448, 0.0813537, 0.117769, 0.158243, 0.269346", \
                        "0.0829139, 0.123816, 0.170762, 0.207932, 0.297108");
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
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.105043, 0.147192, 0.212154, 0.276271, 0.429638", \
                        "0.106528, 0.145493, 0.210889, 0.275364, 0.429178", \
                        "0.111363, 0.147513, 0.211528, 0.275638, 0.429239", \
                        "0.122171, 0.155134, 0.216632, 0.279486, 0.431543", \
                        "0.145179, 0.17398, 0.231668, 0.292137, 0.440806");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0486514, -0.0783399, -0.139262, -0.202342, -0.355199", \
                        "-0.0565428, -0.0867614, -0.145089, -0.206572, -0.3577", \
                        "-0.0568158, -0.0909461, -0.150055, -0.210957, -0.360757", \
                        "-0.0491949, -0.0882578, -0.151053, -0.213162, -0.36327", \
                        "-0.0286607, -0.0730248, -0.141713, -0.207207, -0.360931");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0257563, 0.04652, 0.0777009, 0.108377, 0.181615", \
                        "0.0355368, 0.0582766, 0.0894982, 0.120248, 0.193592", \
                        "0.0373338, 0.0744966, 0.112424, 0.142943, 0.21607", \
                        "0.0345586, 0.0848471, 0.140998, 0.182395, 0.258879", \
                        "0.0240226, 0.0874931, 0.16385, 0.222797, 0.330431");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0163156, 0.0442949, 0.0927176, 0.140663, 0.254748", \
                        "0.0264555, 0.0464548, 0.0929119, 0.140655, 0.254751", \
                        "0.0403175, 0.0687047, 0.102959, 0.144366, 0.254668", \
                        "0.0547096, 0.0974652, 0.142599, 0.174817, 0.267918", \
                        "0.0807906, 0.134601, 0.199021, 0.246194, 0.331011");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.033169, 0.0546345, 0.086773, 0.117775, 0.191357", \
                        "0.0439047, 0.0651291, 0.0982272, 0.129869, 0.204128", \
                        "0.0600582, 0.0889526, 0.122942, 0.154763, 0.229554", \
                        "0.0804345, 0.121452, 0.168257, 0.204245, 0.278922", \
                        "0.111034, 0.167181, 0.231538, 0.281307, 0.375003");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.011365, 0.0362168, 0.0793372, 0.122255, 0.225368", \
                        "0.0121362, 0.0361734, 0.0792712, 0.122344, 0.225374", \
                        "0.0223569, 0.0440616, 0.0809482, 0.122281, 0.225378", \
                        "0.0381225, 0.0677879, 0.103176, 0.136652, 0.228683", \
                        "0.065168, 0.105252, 0.150911, 0.187757, 0.265649");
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
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0941433, 0.134748, 0.199452, 0.263562, 0.417036", \
                        "0.0922972, 0.132064, 0.197744, 0.262336, 0.416338", \
                        "0.0934795, 0.13153, 0.196712, 0.261371, 0.415625", \
                        "0.0969416, 0.133386, 0.197357, 0.261481, 0.415298", \
                        "0.104908, 0.13942, 0.201603, 0.264757, 0.417096");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0287365, -0.0602924, -0.12236, -0.185766, -0.338882", \
                        "-0.0358143, -0.0673364, -0.126997, -0.189117, -0.340878", \
                        "-0.0377035, -0.0715775, -0.131488, -0.193009, -0.34358", \
                        "-0.0361514, -0.0725496, -0.134349, -0.196355, -0.3467", \
                        "-0.029617, -0.0687494, -0.133256, -0.196789, -0.348626");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0249139, 0.0411413, 0.0663687, 0.0913863, 0.151198", \
                        "0.0410202, 0.0580296, 0.083691, 0.108901, 0.16889", \
                        "0.0589782, 0.0868905, 0.115548, 0.140678, 0.200737", \
                        "0.0777455, 0.122185, 0.167073, 0.199035, 0.259833", \
                        "0.095609, 0.163962, 0.234032, 0.283262, 0.368987");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0140722, 0.035371, 0.0727579, 0.109814, 0.197716", \
                        "0.0194915, 0.0367602, 0.0731628, 0.110126, 0.197964", \
                        "0.0363983, 0.051773, 0.0791168, 0.111884, 0.197901", \
                        "0.0612785, 0.0837689, 0.109452, 0.133451, 0.205258", \
                        "0.0985504, 0.134872, 0.170818, 0.197641, 0.253667");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0346438, 0.0581374, 0.0939354, 0.128773, 0.211658", \
                        "0.0470037, 0.0703813, 0.107219, 0.142662, 0.226167", \
                        "0.0673824, 0.0973568, 0.134173, 0.169796, 0.253841", \
                        "0.0920724, 0.135913, 0.185376, 0.222852, 0.30667", \
                        "0.124664, 0.187337, 0.258349, 0.312141, 0.410848");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.017029, 0.0449187, 0.0929219, 0.14068, 0.255295", \
                        "0.0178674, 0.0448256, 0.0928858, 0.140722, 0.255202", \
                        "0.0303554, 0.0518919, 0.0938782, 0.140606, 0.255246", \
                        "0.0493193, 0.0781186, 0.113774, 0.151932, 0.256581", \
                        "0.0795749, 0.119312, 0.165778, 0.202885, 0.287575");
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
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.122792, 0.163584, 0.228525, 0.292689, 0.446182", \
                        "0.118821, 0.159465, 0.225838, 0.290755, 0.445034", \
                        "0.118474, 0.157652, 0.223725, 0.288879, 0.443781", \
                        "0.119627, 0.157486, 0.222844, 0.287748, 0.442449", \
                        "0.122707, 0.159164, 0.223315, 0.28779, 0.442287");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0331946, -0.0642267, -0.125447, -0.188487, -0.341236", \
                        "-0.0417474, -0.0735038, -0.132391, -0.193809, -0.344615", \
                        "-0.044613, -0.0785678, -0.138349, -0.19939, -0.348895", \
                        "-0.0448107, -0.0805351, -0.142091, -0.203938, -0.353621", \
                        "-0.0424007, -0.0796685, -0.142922, -0.205944, -0.357134");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0247762, 0.0353783, 0.0509707, 0.0661464, 0.102627", \
                        "0.0414096, 0.0529983, 0.0691762, 0.084718, 0.121683", \
                        "0.0632769, 0.0826066, 0.103548, 0.119577, 0.15683", \
                        "0.0925348, 0.122826, 0.155622, 0.17947, 0.221977", \
                        "0.132914, 0.179321, 0.229856, 0.266678, 0.331074");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0121081, 0.0245563, 0.0468861, 0.0695129, 0.124431", \
                        "0.0166659, 0.0266943, 0.0480286, 0.0705919, 0.125333", \
                        "0.0309086, 0.0414973, 0.056897, 0.0755638, 0.126273", \
                        "0.0520821, 0.0666639, 0.0852359, 0.100148, 0.1401", \
                        "0.0852821, 0.106896, 0.132017, 0.152178, 0.190914");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0392499, 0.0605358, 0.0927969, 0.123964, 0.197852", \
                        "0.0500272, 0.0708425, 0.103959, 0.135754, 0.210454", \
                        "0.0685504, 0.0951776, 0.128435, 0.160302, 0.235435", \
                        "0.0886047, 0.127043, 0.173265, 0.209159, 0.283965", \
                        "0.110863, 0.165229, 0.231224, 0.282125, 0.377599");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0214569, 0.0464029, 0.0897027, 0.133003, 0.237133", \
                        "0.0222041, 0.0463323, 0.0897182, 0.13302, 0.236866", \
                        "0.0358287, 0.055016, 0.0918252, 0.133011, 0.236664", \
                        "0.0551757, 0.0818082, 0.115559, 0.148706, 0.240466", \
                        "0.084015, 0.120838, 0.166352, 0.202978, 0.279829");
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
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0735362, 0.114487, 0.179028, 0.243068, 0.396453", \
                        "0.0739085, 0.112924, 0.178025, 0.242365, 0.3961", \
                        "0.076487, 0.113496, 0.177852, 0.242077, 0.395828", \
                        "0.0824119, 0.117286, 0.180126, 0.24354, 0.396562", \
                        "0.0952872, 0.127312, 0.187904, 0.249926, 0.400794");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0321346, -0.0638662, -0.126295, -0.189868, -0.343134", \
                        "-0.0378245, -0.0688338, -0.12921, -0.19188, -0.344289", \
                        "-0.038859, -0.0723675, -0.132327, -0.194319, -0.345797", \
                        "-0.0351997, -0.072516, -0.134246, -0.196388, -0.347431", \
                        "-0.0240314, -0.0658149, -0.13143, -0.195271, -0.347567");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.029474, 0.0609255, 0.108801, 0.156058, 0.269072", \
                        "0.0403505, 0.0720188, 0.120107, 0.16754, 0.280612", \
                        "0.0439073, 0.0926805, 0.142479, 0.189797, 0.302904", \
                        "0.040613, 0.110306, 0.181309, 0.232506, 0.345229", \
                        "0.0271205, 0.118788, 0.220154, 0.294502, 0.427875");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0199445, 0.0623645, 0.13607, 0.209478, 0.385711", \
                        "0.0269894, 0.0629743, 0.136104, 0.209476, 0.385191", \
                        "0.0437028, 0.0788928, 0.139784, 0.209655, 0.385535", \
                        "0.0588013, 0.115833, 0.170939, 0.22845, 0.388121", \
                        "0.083263, 0.160566, 0.241857, 0.298983, 0.430913");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0333979, 0.0591464, 0.0983737, 0.136902, 0.228905", \
                        "0.0453317, 0.0716046, 0.1118, 0.150736, 0.243024", \
                        "0.0647128, 0.0991301, 0.139751, 0.178974, 0.271681", \
                        "0.0899142, 0.140555, 0.193729, 0.233928, 0.326644", \
                        "0.128134, 0.199743, 0.275712, 0.331925, 0.434992");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.011334, 0.0418115, 0.0948739, 0.148054, 0.275564", \
                        "0.0119018, 0.0418023, 0.0948778, 0.147987, 0.275551", \
                        "0.0217624, 0.0473075, 0.0952874, 0.147924, 0.275473", \
                        "0.0375988, 0.0716145, 0.112012, 0.155999, 0.275449", \
                        "0.0647359, 0.111453, 0.161817, 0.201979, 0.299856");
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
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.105104, 0.147493, 0.212499, 0.276617, 0.430042", \
                        "0.106743, 0.145755, 0.2112, 0.275686, 0.42953", \
                        "0.111679, 0.147811, 0.211835, 0.275952, 0.429597", \
                        "0.122522, 0.15548, 0.216962, 0.279803, 0.431892", \
                        "0.145474, 0.174318, 0.231981, 0.292421, 0.441159");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0488066, -0.0783806, -0.139273, -0.202347, -0.355202", \
                        "-0.0565662, -0.0867786, -0.14509, -0.206573, -0.357698", \
                        "-0.0567657, -0.0909405, -0.150048, -0.210963, -0.360766", \
                        "-0.0490644, -0.088201, -0.151043, -0.21316, -0.36328", \
                        "-0.0285494, -0.0729453, -0.141689, -0.207204, -0.361009");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0256353, 0.0464791, 0.0776404, 0.108325, 0.181528", \
                        "0.0354691, 0.0582407, 0.0894376, 0.120219, 0.193569", \
                        "0.0373482, 0.0745208, 0.112416, 0.142918, 0.216088", \
                        "0.0346758, 0.0849738, 0.141087, 0.182443, 0.258893", \
                        "0.0242503, 0.0876805, 0.164041, 0.222867, 0.330579");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0163727, 0.0441465, 0.0927249, 0.140731, 0.254969", \
                        "0.026481, 0.046359, 0.0929169, 0.140722, 0.254974", \
                        "0.0405489, 0.0687953, 0.102994, 0.144531, 0.254789", \
                        "0.0550748, 0.0976707, 0.142726, 0.174994, 0.268006", \
                        "0.08119, 0.135077, 0.199303, 0.246312, 0.331125");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0332076, 0.0549462, 0.0872774, 0.118459, 0.19241", \
                        "0.0439984, 0.0654255, 0.0987066, 0.13052, 0.205153", \
                        "0.0602349, 0.089293, 0.123415, 0.155388, 0.230612", \
                        "0.080797, 0.121893, 0.168831, 0.204896, 0.279937", \
                        "0.111757, 0.167939, 0.232312, 0.282179, 0.376091");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0115177, 0.0366498, 0.0799111, 0.123219, 0.226946", \
                        "0.0122418, 0.0365197, 0.079859, 0.123165, 0.226819", \
                        "0.0226487, 0.0443691, 0.0814592, 0.123068, 0.227009", \
                        "0.0386392, 0.0682123, 0.103618, 0.137299, 0.230056", \
                        "0.0658958, 0.105745, 0.151448, 0.188428, 0.266648");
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
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.104822, 0.147338, 0.212325, 0.276434, 0.429846", \
                        "0.10648, 0.145523, 0.210997, 0.275486, 0.429264", \
                        "0.111428, 0.147533, 0.211588, 0.275718, 0.429353", \
                        "0.12235, 0.155173, 0.216655, 0.279517, 0.431564", \
                        "0.145349, 0.173972, 0.231579, 0.292021, 0.44074");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0487564, -0.0780334, -0.138819, -0.201868, -0.354703", \
                        "-0.05645, -0.0864905, -0.144672, -0.206116, -0.35721", \
                        "-0.0567379, -0.0907728, -0.149739, -0.210578, -0.360323", \
                        "-0.0491883, -0.088199, -0.150899, -0.212923, -0.362943", \
                        "-0.0289045, -0.0732057, -0.141804, -0.207195, -0.360863");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0259185, 0.0473745, 0.0792936, 0.110696, 0.185581", \
                        "0.0357731, 0.0589831, 0.0909434, 0.12245, 0.197519", \
                        "0.0375565, 0.0753365, 0.113769, 0.144985, 0.219861", \
                        "0.035032, 0.0858596, 0.142687, 0.184616, 0.262385", \
                        "0.0248898, 0.0889101, 0.165914, 0.225448, 0.334381");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0167708, 0.0452474, 0.0949165, 0.143989, 0.2608", \
                        "0.0268829, 0.0473119, 0.0950872, 0.143991, 0.260717", \
                        "0.0411683, 0.0696652, 0.104772, 0.147575, 0.260677", \
                        "0.0555113, 0.0986761, 0.144414, 0.177764, 0.273185", \
                        "0.0817797, 0.135918, 0.201123, 0.249104, 0.335774");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.033336, 0.0554733, 0.0883681, 0.120042, 0.195035", \
                        "0.0441324, 0.0659339, 0.0997938, 0.132099, 0.207823", \
                        "0.0604899, 0.0898878, 0.124446, 0.156901, 0.233214", \
                        "0.0811979, 0.122748, 0.170049, 0.206403, 0.282456", \
                        "0.112385, 0.169105, 0.233943, 0.284129, 0.378749");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0114079, 0.037037, 0.0811343, 0.124942, 0.230333", \
                        "0.0121246, 0.0369006, 0.0810878, 0.125065, 0.23044", \
                        "0.0225601, 0.0446166, 0.0825973, 0.124978, 0.230396", \
                        "0.0386589, 0.0685928, 0.104428, 0.138775, 0.2332", \
                        "0.0661354, 0.106387, 0.152437, 0.189778, 0.269275");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
