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
            value : 0.0199654;
            when : "!A";
        }
        leakage_power () {
            value : 100.368;
            when : "A";
        }
        area : 27.5264;
        cell_leakage_power : 50.194;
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
            capacitance : 0.0446633;
            rise_capacitance : 0.0447001;
            fall_capacitance : 0.0446266;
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
                    values ("0.129586, 0.182897, 0.265779, 0.347149, 0.541435", \
                        "0.135382, 0.182641, 0.264792, 0.346371, 0.541122", \
                        "0.149649, 0.191785, 0.270309, 0.350257, 0.543481", \
                        "0.179207, 0.215399, 0.288784, 0.365544, 0.554411", \
                        "0.238485, 0.268046, 0.333885, 0.405864, 0.586923");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0646093, -0.10236, -0.178996, -0.258565, -0.451741", \
                        "-0.0703724, -0.111574, -0.186251, -0.264062, -0.455054", \
                        "-0.0619041, -0.110277, -0.18855, -0.266913, -0.457417", \
                        "-0.0367781, -0.0924778, -0.1784, -0.260463, -0.454344", \
                        "0.0190444, -0.0442951, -0.140283, -0.229506, -0.433101");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0203855, 0.0364816, 0.0601676, 0.0834029, 0.138747", \
                        "0.0276289, 0.0479719, 0.0717177, 0.0949262, 0.150344", \
                        "0.0316361, 0.060302, 0.0928173, 0.117312, 0.172266", \
                        "0.0365969, 0.0722716, 0.115858, 0.150062, 0.214383", \
                        "0.0414727, 0.0867453, 0.141299, 0.186011, 0.273064");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0122414, 0.0330568, 0.0697511, 0.106233, 0.193058", \
                        "0.023949, 0.0380602, 0.0705823, 0.106375, 0.192948", \
                        "0.029517, 0.0566878, 0.0849176, 0.114538, 0.194062", \
                        "0.043905, 0.0755713, 0.116296, 0.146935, 0.214769", \
                        "0.0701317, 0.106658, 0.156472, 0.197836, 0.276823");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0239263, 0.0381411, 0.0592901, 0.0796457, 0.127846", \
                        "0.0328253, 0.0481508, 0.0695981, 0.0902842, 0.138921", \
                        "0.0400483, 0.0639716, 0.0910712, 0.112386, 0.161051", \
                        "0.046952, 0.0802258, 0.118464, 0.148079, 0.204357", \
                        "0.0545162, 0.0990998, 0.151018, 0.19137, 0.268186");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.00712525, 0.0233058, 0.0517217, 0.0801055, 0.1484", \
                        "0.0106486, 0.0242056, 0.0516958, 0.0801619, 0.148351", \
                        "0.0201501, 0.0376194, 0.0601814, 0.0843608, 0.14861", \
                        "0.035025, 0.059714, 0.0876642, 0.110978, 0.164625", \
                        "0.0618799, 0.0954192, 0.132221, 0.161051, 0.219437");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("rep_mix30_x8") {
        leakage_power () {
            value : 0.00676183;
            when : "!A";
        }
        leakage_power () {
            value : 29.5613;
            when : "A";
        }
        area : 32.5312;
        cell_leakage_power : 14.784;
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
            capacitance : 0.0400403;
            rise_capacitance : 0.0400705;
            fall_capacitance : 0.0400101;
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
                    values ("0.116318, 0.168562, 0.251075, 0.332422, 0.526876", \
                        "0.115834, 0.165152, 0.24834, 0.330344, 0.525575", \
                        "0.120239, 0.166796, 0.248298, 0.329857, 0.525018", \
                        "0.130214, 0.173996, 0.253121, 0.333276, 0.526828", \
                        "0.151683, 0.191747, 0.26741, 0.345476, 0.535734");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0411133, -0.0806032, -0.158533, -0.238544, -0.432092", \
                        "-0.0483161, -0.0897047, -0.165269, -0.243611, -0.435214", \
                        "-0.0472817, -0.0926259, -0.169975, -0.248206, -0.438763", \
                        "-0.0394088, -0.0886868, -0.169682, -0.249576, -0.441216", \
                        "-0.0196597, -0.0734031, -0.159311, -0.242361, -0.437993");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0201243, 0.0329106, 0.0521703, 0.071136, 0.116566", \
                        "0.0335861, 0.0488542, 0.0684165, 0.0875414, 0.133127", \
                        "0.0472717, 0.0720261, 0.098137, 0.11773, 0.163145", \
                        "0.0635638, 0.0999751, 0.139152, 0.167721, 0.219492", \
                        "0.085244, 0.135998, 0.192986, 0.235118, 0.310689");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0105854, 0.0266249, 0.0551625, 0.0836684, 0.151526", \
                        "0.0185005, 0.0299942, 0.0559398, 0.0840108, 0.151743", \
                        "0.0312931, 0.0468836, 0.0666638, 0.0895693, 0.152128", \
                        "0.0492476, 0.0721602, 0.0975184, 0.117411, 0.167787", \
                        "0.0760907, 0.109537, 0.14628, 0.173324, 0.224536");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0243156, 0.0399269, 0.0634578, 0.0862486, 0.140412", \
                        "0.0347898, 0.0513239, 0.0752707, 0.0984363, 0.153046", \
                        "0.0449869, 0.0703671, 0.0993569, 0.122564, 0.177264", \
                        "0.0541851, 0.0906657, 0.132444, 0.164309, 0.223984", \
                        "0.061348, 0.112061, 0.17089, 0.215917, 0.299751");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0106566, 0.0288644, 0.0605419, 0.0921819, 0.16796", \
                        "0.0149575, 0.0298524, 0.0605232, 0.0921205, 0.167843", \
                        "0.026278, 0.043986, 0.0681974, 0.0954456, 0.167924", \
                        "0.0430518, 0.0675709, 0.0968116, 0.120944, 0.181027", \
                        "0.0696072, 0.103986, 0.143097, 0.173803, 0.235214");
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
            value : 0.00109484;
            when : "!A";
        }
        leakage_power () {
            value : 66.9126;
            when : "A";
        }
        area : 20.0192;
        cell_leakage_power : 33.4568;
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
            capacitance : 0.0325859;
            rise_capacitance : 0.0326059;
            fall_capacitance : 0.0325658;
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
                    values ("0.0930701, 0.145151, 0.227283, 0.308439, 0.502579", \
                        "0.0957715, 0.143875, 0.226157, 0.307619, 0.502184", \
                        "0.10291, 0.147683, 0.227943, 0.308796, 0.502918", \
                        "0.118373, 0.159063, 0.236279, 0.315378, 0.507101", \
                        "0.15044, 0.185583, 0.258364, 0.334741, 0.522021");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0444646, -0.0842904, -0.162825, -0.243096, -0.4369", \
                        "-0.0497699, -0.0907049, -0.166993, -0.246044, -0.438581", \
                        "-0.0464275, -0.09243, -0.169798, -0.248496, -0.44015", \
                        "-0.0334809, -0.0855058, -0.167349, -0.247553, -0.440008", \
                        "-0.00333883, -0.0619472, -0.151131, -0.235512, -0.432541");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0230839, 0.0467108, 0.0818596, 0.116394, 0.198828", \
                        "0.031249, 0.057722, 0.0928764, 0.127492, 0.209962", \
                        "0.0338822, 0.0736335, 0.11476, 0.149153, 0.231563", \
                        "0.0345287, 0.0866608, 0.14481, 0.188402, 0.272706", \
                        "0.0308704, 0.0966972, 0.17405, 0.234228, 0.345833");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.014461, 0.0455065, 0.0996194, 0.153639, 0.282676", \
                        "0.0243813, 0.0479027, 0.0997346, 0.153584, 0.282953", \
                        "0.0323739, 0.0670884, 0.108588, 0.156749, 0.282639", \
                        "0.0455162, 0.0916766, 0.142828, 0.182818, 0.293091", \
                        "0.0693517, 0.124793, 0.193858, 0.246289, 0.347489");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0250012, 0.0425398, 0.0686985, 0.0942227, 0.155037", \
                        "0.0354977, 0.0541163, 0.0807849, 0.106601, 0.167718", \
                        "0.046591, 0.0753434, 0.106016, 0.131861, 0.193141", \
                        "0.0596441, 0.100909, 0.145202, 0.178536, 0.242253", \
                        "0.0779219, 0.134746, 0.196464, 0.243114, 0.329827");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.00755633, 0.0279091, 0.0637742, 0.0998591, 0.186141", \
                        "0.010563, 0.0283014, 0.0638598, 0.0998687, 0.186301", \
                        "0.0199277, 0.0402979, 0.0690549, 0.101607, 0.186333", \
                        "0.0347342, 0.0632211, 0.0953531, 0.122675, 0.19468", \
                        "0.0611492, 0.100297, 0.141664, 0.174497, 0.241867");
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
            value : 0.0399211;
            when : "!A0&!A1";
        }
        leakage_power () {
            value : 100.394;
            when : "!A0&A1";
        }
        leakage_power () {
            value : 100.394;
            when : "A0&!A1";
        }
        leakage_power () {
            value : 200.748;
            when : "A0&A1";
        }
        area : 110.106;
        cell_leakage_power : 100.394;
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
            capacitance : 0.0446731;
            rise_capacitance : 0.0446824;
            fall_capacitance : 0.0446639;
            max_transition : 0.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0446721;
            rise_capacitance : 0.0446814;
            fall_capacitance : 0.0446629;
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
                    values ("0.13095, 0.184292, 0.267546, 0.349172, 0.544003", \
                        "0.135681, 0.182996, 0.265199, 0.347106, 0.542434", \
                        "0.14968, 0.192433, 0.270778, 0.350588, 0.543941", \
                        "0.179666, 0.217048, 0.290578, 0.367138, 0.555641", \
                        "0.240974, 0.2718, 0.338227, 0.410187, 0.590846");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.062345, -0.100859, -0.177449, -0.256928, -0.45002", \
                        "-0.0712024, -0.112367, -0.186838, -0.264307, -0.454725", \
                        "-0.062192, -0.110649, -0.189443, -0.267944, -0.458255", \
                        "-0.0349216, -0.0912388, -0.178052, -0.260791, -0.455444", \
                        "0.024822, -0.0396155, -0.136921, -0.227199, -0.432662");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0142623, 0.0277409, 0.0488241, 0.0694882, 0.118741", \
                        "0.0212517, 0.0400678, 0.0609669, 0.0816077, 0.130874", \
                        "0.0247986, 0.0515146, 0.0818221, 0.104533, 0.153297", \
                        "0.0290319, 0.0629803, 0.104079, 0.136167, 0.196088", \
                        "0.0329704, 0.0767577, 0.12877, 0.171008, 0.252876");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0107801, 0.0286197, 0.0594529, 0.090189, 0.163976", \
                        "0.021764, 0.0341864, 0.0603267, 0.0902138, 0.163957", \
                        "0.0275551, 0.0517756, 0.0759665, 0.0998909, 0.165758", \
                        "0.0405648, 0.0703502, 0.106591, 0.1338, 0.1892", \
                        "0.0647194, 0.0998, 0.145803, 0.183219, 0.252691");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0163466, 0.0287492, 0.0478622, 0.0663034, 0.10999", \
                        "0.024266, 0.0397042, 0.0592188, 0.0780535, 0.122268", \
                        "0.03016, 0.053669, 0.0802909, 0.100749, 0.144851", \
                        "0.035667, 0.0683068, 0.105498, 0.134121, 0.188112", \
                        "0.042011, 0.0854694, 0.135537, 0.174378, 0.248067");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.00581171, 0.0196611, 0.0435444, 0.0674351, 0.124729", \
                        "0.0101788, 0.0219828, 0.0436945, 0.0674446, 0.124764", \
                        "0.019287, 0.0361666, 0.05521, 0.07397, 0.125827", \
                        "0.0340645, 0.0578765, 0.0832998, 0.103294, 0.145596", \
                        "0.0607522, 0.0928308, 0.127218, 0.1534, 0.204081");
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
                    values ("0.130942, 0.184284, 0.267538, 0.349163, 0.543995", \
                        "0.135672, 0.182988, 0.26519, 0.347097, 0.542426", \
                        "0.149672, 0.192425, 0.27077, 0.350579, 0.543933", \
                        "0.179658, 0.21704, 0.29057, 0.36713, 0.555633", \
                        "0.240965, 0.271792, 0.338218, 0.410178, 0.590838");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0623367, -0.100851, -0.177441, -0.25692, -0.450011", \
                        "-0.071194, -0.112358, -0.18683, -0.264299, -0.454717", \
                        "-0.0621854, -0.110641, -0.189435, -0.267935, -0.458247", \
                        "-0.0349133, -0.0912306, -0.178043, -0.260783, -0.455437", \
                        "0.0248422, -0.0396071, -0.136912, -0.227191, -0.432653");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0142624, 0.027741, 0.0488241, 0.0694883, 0.11874", \
                        "0.0212517, 0.0400678, 0.060967, 0.0816081, 0.130875", \
                        "0.0247986, 0.0515146, 0.0818221, 0.104533, 0.153297", \
                        "0.0290319, 0.0629803, 0.104079, 0.136167, 0.196088", \
                        "0.0329704, 0.0767577, 0.12877, 0.171008, 0.252876");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0107768, 0.0286201, 0.0594529, 0.0901892, 0.163977", \
                        "0.021764, 0.0341866, 0.0603267, 0.0902134, 0.163957", \
                        "0.0275551, 0.0517756, 0.075966, 0.0998916, 0.165759", \
                        "0.0405648, 0.0703502, 0.106591, 0.1338, 0.189199", \
                        "0.0647194, 0.0998, 0.145803, 0.183219, 0.252691");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0163466, 0.0287492, 0.0478622, 0.0663036, 0.10999", \
                        "0.024266, 0.0397043, 0.0592189, 0.0780535, 0.122267", \
                        "0.0301605, 0.053671, 0.0802908, 0.100749, 0.144853", \
                        "0.035667, 0.0683075, 0.105498, 0.134121, 0.188112", \
                        "0.0420175, 0.0854687, 0.135536, 0.174377, 0.248067");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.00581169, 0.0196611, 0.0435444, 0.0674354, 0.124733", \
                        "0.0101788, 0.0219828, 0.0436971, 0.0674453, 0.124766", \
                        "0.0192857, 0.0361663, 0.0552096, 0.0739688, 0.125812", \
                        "0.0340645, 0.0578767, 0.0832998, 0.103295, 0.145623", \
                        "0.0607845, 0.0928321, 0.127217, 0.1534, 0.204081");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
