library ("envat__tt_025C_1v80") {
    comment : "envat lib: ngspice on the netlists of signoff extract with the kit's combined models, tt section; inputs ramp rail to rail in slew / 0.6";
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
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
            value : 0.00110028;
            when : "!A";
        }
        leakage_power () {
            value : 0.0208198;
            when : "A";
        }
        area : 30.0288;
        cell_leakage_power : 0.01096;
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
            capacitance : 0.0372321;
            rise_capacitance : 0.0372592;
            fall_capacitance : 0.0372049;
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
                    values ("0.107634, 0.159371, 0.241635, 0.322885, 0.517288", \
                        "0.105064, 0.155142, 0.238585, 0.320614, 0.515909", \
                        "0.105555, 0.153975, 0.236664, 0.318724, 0.514362", \
                        "0.107581, 0.15448, 0.236351, 0.317956, 0.51319", \
                        "0.112765, 0.157693, 0.238035, 0.319057, 0.513669");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0332506, -0.0735856, -0.152008, -0.232189, -0.425881", \
                        "-0.040387, -0.0820441, -0.158154, -0.236799, -0.428749", \
                        "-0.0419786, -0.0861634, -0.163284, -0.241596, -0.432365", \
                        "-0.0410958, -0.0872684, -0.166232, -0.245334, -0.436281", \
                        "-0.0368844, -0.0851767, -0.166106, -0.246466, -0.438924");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0193409, 0.0311701, 0.0490417, 0.0666761, 0.108852", \
                        "0.0346704, 0.0486873, 0.0669405, 0.0847284, 0.127053", \
                        "0.0526944, 0.075423, 0.0993735, 0.117501, 0.159771", \
                        "0.0763352, 0.110906, 0.147001, 0.173307, 0.220915", \
                        "0.109977, 0.160739, 0.21481, 0.254099, 0.323813");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0095477, 0.0241995, 0.0502664, 0.0762939, 0.138405", \
                        "0.0161964, 0.0270285, 0.0509396, 0.0766442, 0.138523", \
                        "0.027966, 0.0416373, 0.0598682, 0.0812413, 0.138857", \
                        "0.0454216, 0.0646054, 0.0871281, 0.105267, 0.152065", \
                        "0.0714819, 0.100192, 0.131422, 0.155316, 0.20137");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0236298, 0.0398827, 0.0645799, 0.0886017, 0.145691", \
                        "0.0348798, 0.0521317, 0.0772709, 0.101645, 0.159179", \
                        "0.0461384, 0.0726652, 0.102577, 0.12688, 0.184567", \
                        "0.0560389, 0.0949305, 0.138622, 0.171587, 0.233088", \
                        "0.062112, 0.117803, 0.180704, 0.228063, 0.315097");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0116944, 0.0308128, 0.0640518, 0.0971825, 0.176782", \
                        "0.0164186, 0.0318955, 0.064022, 0.0971696, 0.1768", \
                        "0.0279632, 0.046169, 0.0712988, 0.100064, 0.17669", \
                        "0.044661, 0.0700264, 0.100032, 0.124501, 0.188089", \
                        "0.069361, 0.10586, 0.146817, 0.178602, 0.240519");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("rep_lvt_x8") {
        leakage_power () {
            value : 0.0199591;
            when : "!A";
        }
        leakage_power () {
            value : 103.549;
            when : "A";
        }
        area : 27.5264;
        cell_leakage_power : 51.7845;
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
            capacitance : 0.0455429;
            rise_capacitance : 0.0455809;
            fall_capacitance : 0.0455049;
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
                    values ("0.132251, 0.185649, 0.268595, 0.349992, 0.544301", \
                        "0.138221, 0.185466, 0.267642, 0.349256, 0.543937", \
                        "0.152778, 0.194844, 0.273315, 0.353264, 0.54646", \
                        "0.182881, 0.218915, 0.29217, 0.368877, 0.55758", \
                        "0.243166, 0.272594, 0.338136, 0.409982, 0.590891");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0663956, -0.103932, -0.180395, -0.259899, -0.453018", \
                        "-0.0722939, -0.113424, -0.187941, -0.265645, -0.456497", \
                        "-0.0637133, -0.112104, -0.190346, -0.268637, -0.459005", \
                        "-0.0381801, -0.0939768, -0.179963, -0.262077, -0.45593", \
                        "0.0185673, -0.0448917, -0.141057, -0.230454, -0.434231");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0203442, 0.0361052, 0.0592351, 0.0819015, 0.135928", \
                        "0.0274749, 0.0475603, 0.0708009, 0.0934242, 0.14749", \
                        "0.0313044, 0.0595471, 0.0916461, 0.115814, 0.169459", \
                        "0.0359074, 0.0710765, 0.114067, 0.147862, 0.211401", \
                        "0.0400144, 0.0848108, 0.138573, 0.182702, 0.268666");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0120799, 0.0324135, 0.0682904, 0.103991, 0.188825", \
                        "0.0237971, 0.0375347, 0.0692108, 0.104106, 0.188748", \
                        "0.0293303, 0.0560149, 0.083831, 0.112677, 0.190034", \
                        "0.0438301, 0.0749122, 0.115055, 0.145408, 0.211309", \
                        "0.070272, 0.106141, 0.15513, 0.195753, 0.273651");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0242713, 0.0384986, 0.0596742, 0.080046, 0.128273", \
                        "0.0332107, 0.0484228, 0.0699008, 0.0906087, 0.139287", \
                        "0.0406352, 0.0643824, 0.0913742, 0.112665, 0.16136", \
                        "0.0478603, 0.0809127, 0.119005, 0.148484, 0.204679", \
                        "0.0560881, 0.100395, 0.151921, 0.192217, 0.268813");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.00721239, 0.0233953, 0.0518478, 0.0802095, 0.148461", \
                        "0.0106532, 0.024216, 0.0518283, 0.0801819, 0.148504", \
                        "0.020176, 0.0375697, 0.0601557, 0.0843796, 0.148679", \
                        "0.0350795, 0.0596736, 0.0875775, 0.110955, 0.164622", \
                        "0.0619996, 0.0953614, 0.132088, 0.160842, 0.219344");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("rep_mix30_x8") {
        leakage_power () {
            value : 0.00675;
            when : "!A";
        }
        leakage_power () {
            value : 30.5381;
            when : "A";
        }
        area : 32.5312;
        cell_leakage_power : 15.2724;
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
            capacitance : 0.0403056;
            rise_capacitance : 0.040336;
            fall_capacitance : 0.0402751;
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
                    values ("0.117138, 0.169408, 0.251924, 0.333295, 0.527698", \
                        "0.116699, 0.166011, 0.249195, 0.331197, 0.526484", \
                        "0.121188, 0.167723, 0.249199, 0.330731, 0.525914", \
                        "0.13136, 0.175076, 0.254142, 0.334246, 0.527748", \
                        "0.153217, 0.193173, 0.268741, 0.346705, 0.536858");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0416253, -0.0810553, -0.158942, -0.238933, -0.432471", \
                        "-0.0488806, -0.0902467, -0.165766, -0.244078, -0.435642", \
                        "-0.047804, -0.0931641, -0.170501, -0.248717, -0.439236", \
                        "-0.0397765, -0.089116, -0.170149, -0.250056, -0.441693", \
                        "-0.0196788, -0.0735252, -0.159536, -0.242645, -0.438343");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0201215, 0.0328475, 0.0519733, 0.0708327, 0.11593", \
                        "0.0335154, 0.0487436, 0.0681879, 0.0871772, 0.132462", \
                        "0.0470686, 0.071757, 0.0978055, 0.117319, 0.162454", \
                        "0.0631189, 0.099412, 0.138483, 0.167014, 0.218671", \
                        "0.084368, 0.134913, 0.191796, 0.233811, 0.309252");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0105709, 0.0265168, 0.0548844, 0.0832355, 0.150744", \
                        "0.0185143, 0.0299307, 0.0556798, 0.0835334, 0.150866", \
                        "0.0313056, 0.0468586, 0.0664558, 0.0892609, 0.151267", \
                        "0.0492891, 0.072129, 0.0973172, 0.117253, 0.167191", \
                        "0.0761419, 0.109541, 0.146117, 0.173158, 0.224153");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0244372, 0.040064, 0.0635981, 0.0864152, 0.140567", \
                        "0.0349146, 0.0514245, 0.0753873, 0.0985639, 0.153155", \
                        "0.0451796, 0.070506, 0.0994619, 0.122669, 0.177372", \
                        "0.054513, 0.090927, 0.132576, 0.164443, 0.224093", \
                        "0.0619396, 0.112472, 0.171225, 0.216205, 0.299941");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.010681, 0.0288881, 0.0605626, 0.0921597, 0.168005", \
                        "0.0149354, 0.0298322, 0.0605328, 0.0921684, 0.167938", \
                        "0.0262617, 0.0439558, 0.0681649, 0.0953878, 0.16787", \
                        "0.043051, 0.0675291, 0.0967777, 0.12085, 0.180979", \
                        "0.0696598, 0.103947, 0.14304, 0.173734, 0.23506");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("rep_svtup_x8") {
        leakage_power () {
            value : 0.0199807;
            when : "!A";
        }
        leakage_power () {
            value : 0.0372684;
            when : "A";
        }
        area : 47.5456;
        cell_leakage_power : 0.0286245;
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
            capacitance : 0.052665;
            rise_capacitance : 0.0527071;
            fall_capacitance : 0.0526228;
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
                    values ("0.152981, 0.205731, 0.288749, 0.370245, 0.56478", \
                        "0.149411, 0.199884, 0.284105, 0.366679, 0.562558", \
                        "0.151489, 0.199384, 0.282291, 0.364566, 0.56077", \
                        "0.157512, 0.202891, 0.28382, 0.365338, 0.560569", \
                        "0.170959, 0.213029, 0.290882, 0.3707, 0.564282");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0494621, -0.0884821, -0.165205, -0.244645, -0.437605", \
                        "-0.0583385, -0.100067, -0.175026, -0.252537, -0.442833", \
                        "-0.0592114, -0.104076, -0.181275, -0.259123, -0.448499", \
                        "-0.0551292, -0.102765, -0.182754, -0.26223, -0.453082", \
                        "-0.0427758, -0.0941796, -0.177491, -0.259119, -0.453062");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0204252, 0.0291498, 0.0413951, 0.0530954, 0.080944", \
                        "0.0347201, 0.0455299, 0.0584481, 0.0704112, 0.0986699", \
                        "0.051876, 0.0692102, 0.088475, 0.102823, 0.131551", \
                        "0.0759402, 0.10132, 0.130208, 0.151739, 0.19068", \
                        "0.112974, 0.148314, 0.190317, 0.221821, 0.279113");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.00949708, 0.0190509, 0.0362015, 0.0536559, 0.0961559", \
                        "0.016008, 0.0229959, 0.037912, 0.0547662, 0.0968849", \
                        "0.0278808, 0.0378149, 0.0508749, 0.0637741, 0.100122", \
                        "0.0445495, 0.0591648, 0.0767966, 0.0909715, 0.121029", \
                        "0.0693426, 0.0907318, 0.11605, 0.135407, 0.172459");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0274195, 0.0416818, 0.0630528, 0.0835517, 0.132021", \
                        "0.0365003, 0.0512853, 0.0729139, 0.0937875, 0.142771", \
                        "0.0437899, 0.0663242, 0.0936589, 0.11518, 0.164253", \
                        "0.0467315, 0.0785377, 0.117533, 0.148114, 0.205857", \
                        "0.0419285, 0.0844219, 0.138378, 0.181254, 0.262268");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0135841, 0.0298121, 0.0584321, 0.0870974, 0.155841", \
                        "0.0178862, 0.0312242, 0.0584305, 0.0870021, 0.15589", \
                        "0.0297645, 0.0461617, 0.0683765, 0.0923153, 0.15624", \
                        "0.0454164, 0.0684094, 0.0972648, 0.120939, 0.174224", \
                        "0.0678551, 0.0993209, 0.138969, 0.170421, 0.23145");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("rep_svtdn_x8") {
        leakage_power () {
            value : 0.00109466;
            when : "!A";
        }
        leakage_power () {
            value : 66.0972;
            when : "A";
        }
        area : 20.0192;
        cell_leakage_power : 33.0491;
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
            capacitance : 0.0323516;
            rise_capacitance : 0.0323714;
            fall_capacitance : 0.0323318;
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
                    values ("0.0923501, 0.144448, 0.226556, 0.307706, 0.501854", \
                        "0.0950165, 0.143128, 0.225412, 0.306908, 0.501343", \
                        "0.102101, 0.146893, 0.227165, 0.307931, 0.502034", \
                        "0.117444, 0.158187, 0.235424, 0.314506, 0.506372", \
                        "0.149282, 0.184498, 0.257366, 0.333731, 0.521045");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0439794, -0.0838546, -0.162412, -0.242695, -0.436509", \
                        "-0.049244, -0.0902072, -0.166538, -0.245608, -0.438164", \
                        "-0.0459228, -0.0919244, -0.169317, -0.248038, -0.439725", \
                        "-0.0330607, -0.0850633, -0.166903, -0.247114, -0.439596", \
                        "-0.00311064, -0.0616881, -0.150837, -0.2352, -0.432212");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.02311, 0.0468962, 0.0823511, 0.117195, 0.200345", \
                        "0.0313231, 0.0579141, 0.0933724, 0.128292, 0.211567", \
                        "0.0340342, 0.0739607, 0.115275, 0.149964, 0.233066", \
                        "0.0347983, 0.0871989, 0.145602, 0.189386, 0.274286", \
                        "0.0313947, 0.0975419, 0.175303, 0.235728, 0.347812");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0145113, 0.0457851, 0.100348, 0.154706, 0.28484", \
                        "0.0243966, 0.0481562, 0.100474, 0.154707, 0.28509", \
                        "0.0324441, 0.0672662, 0.109115, 0.157703, 0.285062", \
                        "0.0455574, 0.0919899, 0.143113, 0.183522, 0.294805", \
                        "0.0693498, 0.125161, 0.1947, 0.247174, 0.348974");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0248572, 0.0423434, 0.0684585, 0.093948, 0.154685", \
                        "0.0353519, 0.0539555, 0.0805805, 0.106373, 0.167398", \
                        "0.0463788, 0.0751637, 0.105835, 0.131644, 0.192827", \
                        "0.0593222, 0.100662, 0.144952, 0.178302, 0.241977", \
                        "0.0773779, 0.134265, 0.19615, 0.24277, 0.329495");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.00752583, 0.0277999, 0.0635854, 0.0995187, 0.185431", \
                        "0.0105683, 0.0282196, 0.0636276, 0.0995146, 0.185648", \
                        "0.0199296, 0.0402891, 0.0688849, 0.101285, 0.185667", \
                        "0.0347375, 0.063224, 0.0952908, 0.122418, 0.194155", \
                        "0.0611373, 0.100289, 0.141661, 0.174391, 0.241364");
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
            value : 0.0399162;
            when : "!A0&!A1";
        }
        leakage_power () {
            value : 103.567;
            when : "!A0&A1";
        }
        leakage_power () {
            value : 103.569;
            when : "A0&!A1";
        }
        leakage_power () {
            value : 207.096;
            when : "A0&A1";
        }
        area : 110.106;
        cell_leakage_power : 103.568;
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
            capacitance : 0.0456247;
            rise_capacitance : 0.0456709;
            fall_capacitance : 0.0455786;
            max_transition : 0.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0455952;
            rise_capacitance : 0.04564;
            fall_capacitance : 0.0455504;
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
                    values ("0.132369, 0.186004, 0.269017, 0.350458, 0.544769", \
                        "0.138533, 0.185779, 0.267999, 0.34963, 0.544426", \
                        "0.153223, 0.195237, 0.273695, 0.353668, 0.546917", \
                        "0.183252, 0.219301, 0.292505, 0.369221, 0.55807", \
                        "0.243353, 0.272861, 0.338454, 0.410248, 0.591064");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0665503, -0.104003, -0.180424, -0.25992, -0.453035", \
                        "-0.0723034, -0.113452, -0.18797, -0.265669, -0.45652", \
                        "-0.0635498, -0.11207, -0.19036, -0.268672, -0.459049", \
                        "-0.0379784, -0.0938664, -0.179934, -0.262107, -0.456", \
                        "0.0185996, -0.0448623, -0.141091, -0.23053, -0.434359");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.020301, 0.0361092, 0.0592042, 0.0818496, 0.135863", \
                        "0.0274533, 0.0475569, 0.0707704, 0.0933967, 0.147491", \
                        "0.0313206, 0.0595705, 0.0916588, 0.115817, 0.169453", \
                        "0.0359671, 0.071132, 0.114123, 0.147886, 0.211446", \
                        "0.0400806, 0.084826, 0.138657, 0.182734, 0.268702");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0120991, 0.0322626, 0.0682449, 0.10394, 0.18888", \
                        "0.0238554, 0.0374765, 0.0691711, 0.10416, 0.188912", \
                        "0.0294616, 0.0561275, 0.0838945, 0.112649, 0.190142", \
                        "0.0440693, 0.075145, 0.1151, 0.145507, 0.211607", \
                        "0.0706463, 0.106515, 0.155382, 0.195951, 0.273811");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0243104, 0.0387323, 0.0600921, 0.0806111, 0.129166", \
                        "0.0333234, 0.048661, 0.0703046, 0.0911573, 0.140184", \
                        "0.0408384, 0.0647344, 0.0918164, 0.113204, 0.162255", \
                        "0.0483138, 0.0814587, 0.119594, 0.14919, 0.205583", \
                        "0.0569533, 0.101188, 0.152911, 0.193184, 0.26998");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.00728302, 0.0236818, 0.0523535, 0.0809983, 0.149693", \
                        "0.0107761, 0.0244633, 0.0523052, 0.0809565, 0.149761", \
                        "0.0204562, 0.0378789, 0.0605691, 0.0849896, 0.149957", \
                        "0.0355718, 0.0600529, 0.0879863, 0.111465, 0.165567", \
                        "0.0626574, 0.0958427, 0.132646, 0.161503, 0.220261");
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
                    values ("0.132063, 0.185866, 0.268852, 0.350269, 0.544611", \
                        "0.138139, 0.185459, 0.267739, 0.349374, 0.544156", \
                        "0.152828, 0.194739, 0.273256, 0.353271, 0.54656", \
                        "0.182874, 0.218638, 0.291787, 0.368521, 0.557419", \
                        "0.242551, 0.271783, 0.337204, 0.409012, 0.589899");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0663135, -0.103357, -0.1796, -0.259046, -0.452136", \
                        "-0.0720874, -0.112961, -0.187264, -0.264873, -0.455649", \
                        "-0.0636766, -0.111923, -0.189945, -0.268112, -0.458336", \
                        "-0.0386175, -0.0942754, -0.180049, -0.261984, -0.455607", \
                        "0.0171259, -0.0461171, -0.142055, -0.231235, -0.434698");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0205734, 0.0369169, 0.0607008, 0.0840013, 0.139557", \
                        "0.0277629, 0.0482768, 0.0721385, 0.0954218, 0.151023", \
                        "0.0316946, 0.0604454, 0.0931394, 0.117732, 0.172867", \
                        "0.036555, 0.0721874, 0.115841, 0.150161, 0.214793", \
                        "0.0409978, 0.0862725, 0.140722, 0.185494, 0.272825");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0125326, 0.0333128, 0.0703257, 0.10705, 0.194281", \
                        "0.0246224, 0.0383564, 0.0710829, 0.107154, 0.194317", \
                        "0.0299901, 0.0573203, 0.085562, 0.115407, 0.195334", \
                        "0.0447009, 0.0762097, 0.117208, 0.148052, 0.216418", \
                        "0.0715296, 0.107553, 0.15734, 0.198895, 0.278461");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0245197, 0.0392688, 0.061063, 0.0819743, 0.131421", \
                        "0.0335844, 0.0491444, 0.0712358, 0.0924929, 0.142393", \
                        "0.0412192, 0.0654078, 0.0928017, 0.114485, 0.164423", \
                        "0.048836, 0.0823669, 0.120907, 0.150794, 0.207745", \
                        "0.0576652, 0.102425, 0.154599, 0.195317, 0.272841");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.00725096, 0.0240012, 0.0533147, 0.0825516, 0.152645", \
                        "0.0106922, 0.0247228, 0.0532698, 0.0825217, 0.152671", \
                        "0.0203864, 0.0380883, 0.0612266, 0.0863409, 0.152806", \
                        "0.0355771, 0.06043, 0.0887367, 0.112571, 0.168021", \
                        "0.062863, 0.0964553, 0.133596, 0.162824, 0.222473");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
