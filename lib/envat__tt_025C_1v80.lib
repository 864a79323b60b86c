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
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.107634, 0.133682, 0.192564, 0.322885, 0.517288", \
                        "0.105064, 0.129487, 0.188809, 0.320614, 0.515909", \
                        "0.105555, 0.128938, 0.187189, 0.318724, 0.514362", \
                        "0.107581, 0.130044, 0.187215, 0.317956, 0.51319", \
                        "0.112765, 0.134081, 0.189632, 0.319057, 0.513669");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0332506, -0.0515183, -0.104497, -0.232189, -0.425881", \
                        "-0.040387, -0.0602146, -0.112008, -0.236799, -0.428749", \
                        "-0.0419786, -0.0632908, -0.116863, -0.241596, -0.432365", \
                        "-0.0410958, -0.0634893, -0.118871, -0.245334, -0.436281", \
                        "-0.0368844, -0.0604995, -0.117683, -0.246466, -0.438924");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0193409, 0.0254623, 0.0384028, 0.0666761, 0.108852", \
                        "0.0346704, 0.0425426, 0.0561156, 0.0847284, 0.127053", \
                        "0.0526944, 0.065355, 0.0862276, 0.117501, 0.159771", \
                        "0.0763352, 0.0955046, 0.127223, 0.173307, 0.220915", \
                        "0.109977, 0.137859, 0.185206, 0.254099, 0.323813");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0095477, 0.0165003, 0.0345946, 0.0762939, 0.138405", \
                        "0.0161964, 0.0209231, 0.0361401, 0.0766442, 0.138523", \
                        "0.027966, 0.0351939, 0.0488653, 0.0812413, 0.138857", \
                        "0.0454216, 0.0558613, 0.0744563, 0.105267, 0.152065", \
                        "0.0714819, 0.0873353, 0.114243, 0.155316, 0.20137");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0236298, 0.0319448, 0.0499291, 0.0886017, 0.145691", \
                        "0.0348798, 0.0441671, 0.0623398, 0.101645, 0.159179", \
                        "0.0461384, 0.0606072, 0.085995, 0.12688, 0.184567", \
                        "0.0560389, 0.0772421, 0.114427, 0.171587, 0.233088", \
                        "0.062112, 0.0923339, 0.145728, 0.228063, 0.315097");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0116944, 0.0208599, 0.0441111, 0.0971825, 0.176782", \
                        "0.0164186, 0.0233224, 0.0442819, 0.0971696, 0.1768", \
                        "0.0279632, 0.0376193, 0.0558577, 0.100064, 0.17669", \
                        "0.044661, 0.0583976, 0.0830138, 0.124501, 0.188089", \
                        "0.069361, 0.0893095, 0.123978, 0.178602, 0.240519");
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
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.132251, 0.159336, 0.21924, 0.349992, 0.544301", \
                        "0.138221, 0.160811, 0.21841, 0.349256, 0.543937", \
                        "0.152778, 0.172276, 0.225868, 0.353264, 0.54646", \
                        "0.182881, 0.198908, 0.247463, 0.368877, 0.55758", \
                        "0.243166, 0.25594, 0.297554, 0.409982, 0.590891");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0663956, -0.0831802, -0.133755, -0.259899, -0.453018", \
                        "-0.0722939, -0.0921029, -0.142657, -0.265645, -0.456497", \
                        "-0.0637133, -0.0878275, -0.143573, -0.268637, -0.459005", \
                        "-0.0381801, -0.0661685, -0.129227, -0.262077, -0.45593", \
                        "0.0185673, -0.0133369, -0.0846291, -0.230454, -0.434231");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0203442, 0.0286151, 0.0454991, 0.0819015, 0.135928", \
                        "0.0274749, 0.0389133, 0.0570881, 0.0934242, 0.14749", \
                        "0.0313044, 0.0465946, 0.0738384, 0.115814, 0.169459", \
                        "0.0359074, 0.0548088, 0.0898259, 0.147862, 0.211401", \
                        "0.0400144, 0.0643137, 0.108137, 0.182702, 0.268666");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0120799, 0.0216392, 0.0467898, 0.103991, 0.188825", \
                        "0.0237971, 0.0297295, 0.0495739, 0.104106, 0.188748", \
                        "0.0293303, 0.0437945, 0.0685409, 0.112677, 0.190034", \
                        "0.0438301, 0.0597555, 0.092544, 0.145408, 0.211309", \
                        "0.070272, 0.0889732, 0.126808, 0.195753, 0.273651");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0242713, 0.0315731, 0.0471706, 0.080046, 0.128273", \
                        "0.0332107, 0.0414762, 0.0571574, 0.0906087, 0.139287", \
                        "0.0406352, 0.053633, 0.0762869, 0.112665, 0.16136", \
                        "0.0478603, 0.0658569, 0.0977197, 0.148484, 0.204679", \
                        "0.0560881, 0.0801016, 0.123066, 0.192217, 0.268813");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.00721239, 0.0149297, 0.0347937, 0.0802095, 0.148461", \
                        "0.0106532, 0.0168789, 0.0349083, 0.0801819, 0.148504", \
                        "0.020176, 0.0296341, 0.0469948, 0.0843796, 0.148679", \
                        "0.0350795, 0.0486712, 0.0718056, 0.110955, 0.164622", \
                        "0.0619996, 0.0804009, 0.111688, 0.160842, 0.219344");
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
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.117138, 0.143508, 0.202739, 0.333295, 0.527698", \
                        "0.116699, 0.140611, 0.199508, 0.331197, 0.526484", \
                        "0.121188, 0.143452, 0.20028, 0.330731, 0.525914", \
                        "0.13136, 0.151992, 0.20649, 0.334246, 0.527748", \
                        "0.153217, 0.17171, 0.222924, 0.346705, 0.536858");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0416253, -0.0593754, -0.111671, -0.238933, -0.432471", \
                        "-0.0488806, -0.068621, -0.119932, -0.244078, -0.435642", \
                        "-0.047804, -0.0699233, -0.124029, -0.248717, -0.439236", \
                        "-0.0397765, -0.0640521, -0.12181, -0.250056, -0.441693", \
                        "-0.0196788, -0.0463694, -0.108494, -0.242645, -0.438343");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0201215, 0.0267162, 0.0405922, 0.0708327, 0.11593", \
                        "0.0335154, 0.0421119, 0.0566694, 0.0871772, 0.132462", \
                        "0.0470686, 0.0608002, 0.0834751, 0.117319, 0.162454", \
                        "0.0631189, 0.0830663, 0.117098, 0.167014, 0.218671", \
                        "0.084368, 0.111793, 0.160337, 0.233811, 0.309252");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0105709, 0.0181181, 0.0378409, 0.0832355, 0.150744", \
                        "0.0185143, 0.0234349, 0.0396982, 0.0835334, 0.150866", \
                        "0.0313056, 0.0396337, 0.0547415, 0.0892609, 0.151267", \
                        "0.0492891, 0.0618381, 0.0832789, 0.117253, 0.167191", \
                        "0.0761419, 0.0942387, 0.126053, 0.173158, 0.224153");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0244372, 0.0324445, 0.0496658, 0.0864152, 0.140567", \
                        "0.0349146, 0.0437879, 0.0611644, 0.0985639, 0.153155", \
                        "0.0451796, 0.0589304, 0.0833282, 0.122669, 0.177372", \
                        "0.054513, 0.0742188, 0.109423, 0.164443, 0.224093", \
                        "0.0619396, 0.089188, 0.138509, 0.216205, 0.299941");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.010681, 0.0193958, 0.0415431, 0.0921597, 0.168005", \
                        "0.0149354, 0.0216166, 0.0416791, 0.0921684, 0.167938", \
                        "0.0262617, 0.0356291, 0.0535593, 0.0953878, 0.16787", \
                        "0.043051, 0.0563219, 0.0802249, 0.12085, 0.180979", \
                        "0.0696598, 0.0883525, 0.121244, 0.173734, 0.23506");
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
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.152981, 0.17951, 0.239346, 0.370245, 0.56478", \
                        "0.149411, 0.173944, 0.233891, 0.366679, 0.562558", \
                        "0.151489, 0.174484, 0.232641, 0.364566, 0.56077", \
                        "0.157512, 0.179055, 0.235133, 0.365338, 0.560569", \
                        "0.170959, 0.19067, 0.243752, 0.3707, 0.564282");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0494621, -0.0672461, -0.118522, -0.244645, -0.437605", \
                        "-0.0583385, -0.0783387, -0.129639, -0.252537, -0.442833", \
                        "-0.0592114, -0.0809421, -0.134897, -0.259123, -0.448499", \
                        "-0.0551292, -0.0783919, -0.134891, -0.26223, -0.453082", \
                        "-0.0427758, -0.0682144, -0.127864, -0.259119, -0.453062");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0204252, 0.0250075, 0.0341981, 0.0530954, 0.080944", \
                        "0.0347201, 0.0406945, 0.0509614, 0.0704112, 0.0986699", \
                        "0.051876, 0.061306, 0.0778283, 0.102823, 0.131551", \
                        "0.0759402, 0.0896095, 0.114287, 0.151739, 0.19068", \
                        "0.112974, 0.131801, 0.167003, 0.221821, 0.279113");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.00949708, 0.0140362, 0.0258643, 0.0536559, 0.0961559", \
                        "0.016008, 0.0191594, 0.0286639, 0.0547662, 0.0968849", \
                        "0.0278808, 0.0330357, 0.043501, 0.0637741, 0.100122", \
                        "0.0445495, 0.0523403, 0.0668486, 0.0909715, 0.121029", \
                        "0.0693426, 0.0807639, 0.102061, 0.135407, 0.172459");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0274195, 0.0346931, 0.0504344, 0.0835517, 0.132021", \
                        "0.0365003, 0.0443485, 0.0600809, 0.0937875, 0.142771", \
                        "0.0437899, 0.0557814, 0.0783206, 0.11518, 0.164253", \
                        "0.0467315, 0.0635548, 0.095625, 0.148114, 0.205857", \
                        "0.0419285, 0.0642119, 0.107938, 0.181254, 0.262268");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0135841, 0.0213387, 0.0412493, 0.0870974, 0.155841", \
                        "0.0178862, 0.0239596, 0.0416601, 0.0870021, 0.15589", \
                        "0.0297645, 0.0382895, 0.0554413, 0.0923153, 0.15624", \
                        "0.0454164, 0.0576134, 0.0808525, 0.120939, 0.174224", \
                        "0.0678551, 0.0843498, 0.116743, 0.170421, 0.23145");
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
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0923501, 0.118752, 0.177571, 0.307706, 0.501854", \
                        "0.0950165, 0.118201, 0.176182, 0.306908, 0.501343", \
                        "0.102101, 0.123228, 0.178859, 0.307931, 0.502034", \
                        "0.117444, 0.136092, 0.188709, 0.314506, 0.506372", \
                        "0.149282, 0.164712, 0.212871, 0.333731, 0.521045");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0439794, -0.0618425, -0.11481, -0.242695, -0.436509", \
                        "-0.049244, -0.0686546, -0.120144, -0.245608, -0.438164", \
                        "-0.0459228, -0.0686648, -0.12273, -0.248038, -0.439725", \
                        "-0.0330607, -0.0591192, -0.118271, -0.247114, -0.439596", \
                        "-0.00311064, -0.0326605, -0.0983122, -0.2352, -0.432212");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.02311, 0.0355695, 0.0612459, 0.117195, 0.200345", \
                        "0.0313231, 0.0464716, 0.0722366, 0.128292, 0.211567", \
                        "0.0340342, 0.0565102, 0.0925852, 0.149964, 0.233066", \
                        "0.0347983, 0.0634331, 0.113347, 0.189386, 0.274286", \
                        "0.0313947, 0.0674473, 0.131621, 0.235728, 0.347812");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0145113, 0.0293955, 0.0675912, 0.154706, 0.28484", \
                        "0.0243966, 0.0344441, 0.0683289, 0.154707, 0.28509", \
                        "0.0324441, 0.0523651, 0.082741, 0.157703, 0.285062", \
                        "0.0455574, 0.0706588, 0.115137, 0.183522, 0.294805", \
                        "0.0693498, 0.0985055, 0.155948, 0.247174, 0.348974");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0248572, 0.0339392, 0.0529529, 0.093948, 0.154685", \
                        "0.0353519, 0.0454066, 0.0648032, 0.106373, 0.167398", \
                        "0.0463788, 0.0625264, 0.0888417, 0.131644, 0.192827", \
                        "0.0593222, 0.0823328, 0.1204, 0.178302, 0.241977", \
                        "0.0773779, 0.108944, 0.161892, 0.24277, 0.329495");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.00752583, 0.0171575, 0.042099, 0.0995187, 0.185431", \
                        "0.0105683, 0.0184857, 0.0421967, 0.0995146, 0.185648", \
                        "0.0199296, 0.0309522, 0.0513243, 0.101285, 0.185667", \
                        "0.0347375, 0.0507202, 0.077089, 0.122418, 0.194155", \
                        "0.0611373, 0.0832587, 0.118638, 0.174391, 0.241364");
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
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.132369, 0.159623, 0.21964, 0.350458, 0.544769", \
                        "0.138533, 0.161117, 0.218743, 0.34963, 0.544426", \
                        "0.153223, 0.172676, 0.226253, 0.353668, 0.546917", \
                        "0.183252, 0.199304, 0.247847, 0.369221, 0.55807", \
                        "0.243353, 0.256187, 0.297828, 0.410248, 0.591064");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0665503, -0.0832967, -0.1338, -0.25992, -0.453035", \
                        "-0.0723034, -0.0921291, -0.14269, -0.265669, -0.45652", \
                        "-0.0635498, -0.0877426, -0.143542, -0.268672, -0.459049", \
                        "-0.0379784, -0.0659881, -0.129163, -0.262107, -0.456", \
                        "0.0185996, -0.0133015, -0.0846144, -0.23053, -0.434359");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.020301, 0.0286262, 0.0454833, 0.0818496, 0.135863", \
                        "0.0274533, 0.0389118, 0.0570783, 0.0933967, 0.147491", \
                        "0.0313206, 0.0466171, 0.0738624, 0.115817, 0.169453", \
                        "0.0359671, 0.0548628, 0.0898812, 0.147886, 0.211446", \
                        "0.0400806, 0.0643477, 0.108148, 0.182734, 0.268702");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0120991, 0.0215421, 0.0466287, 0.10394, 0.18888", \
                        "0.0238554, 0.0296757, 0.0494545, 0.10416, 0.188912", \
                        "0.0294616, 0.0438574, 0.0685541, 0.112649, 0.190142", \
                        "0.0440693, 0.0599555, 0.0927059, 0.145507, 0.211607", \
                        "0.0706463, 0.0892275, 0.127065, 0.195951, 0.273811");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0243104, 0.0317348, 0.0474891, 0.0806111, 0.129166", \
                        "0.0333234, 0.0416688, 0.0574687, 0.0911573, 0.140184", \
                        "0.0408384, 0.0539259, 0.0766743, 0.113204, 0.162255", \
                        "0.0483138, 0.0663452, 0.0983222, 0.14919, 0.205583", \
                        "0.0569533, 0.0809077, 0.123958, 0.193184, 0.26998");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.00728302, 0.0151279, 0.0351637, 0.0809983, 0.149693", \
                        "0.0107761, 0.0170346, 0.0352754, 0.0809565, 0.149761", \
                        "0.0204562, 0.0299223, 0.0473404, 0.0849896, 0.149957", \
                        "0.0355718, 0.0490926, 0.0722173, 0.111465, 0.165567", \
                        "0.0626574, 0.0809515, 0.112171, 0.161503, 0.220261");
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
                    values ("0.132063, 0.159454, 0.219505, 0.350269, 0.544611", \
                        "0.138139, 0.160753, 0.218458, 0.349374, 0.544156", \
                        "0.152828, 0.172201, 0.225795, 0.353271, 0.54656", \
                        "0.182874, 0.198714, 0.24714, 0.368521, 0.557419", \
                        "0.242551, 0.255234, 0.296682, 0.409012, 0.589899");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0663135, -0.0828183, -0.133048, -0.259046, -0.452136", \
                        "-0.0720874, -0.0917577, -0.142085, -0.264873, -0.455649", \
                        "-0.0636766, -0.0877387, -0.14328, -0.268112, -0.458336", \
                        "-0.0386175, -0.0665214, -0.129425, -0.261984, -0.455607", \
                        "0.0171259, -0.0146601, -0.0857392, -0.231235, -0.434698");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0205734, 0.0291942, 0.0465781, 0.0840013, 0.139557", \
                        "0.0277629, 0.0395104, 0.0580495, 0.0954218, 0.151023", \
                        "0.0316946, 0.0472514, 0.0750075, 0.117732, 0.172867", \
                        "0.036555, 0.0556947, 0.091225, 0.150161, 0.214793", \
                        "0.0409978, 0.0655315, 0.109816, 0.185494, 0.272825");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0125326, 0.022247, 0.0480897, 0.10705, 0.194281", \
                        "0.0246224, 0.0302872, 0.0507806, 0.107154, 0.194317", \
                        "0.0299901, 0.0447088, 0.0697784, 0.115407, 0.195334", \
                        "0.0447009, 0.0606876, 0.0942108, 0.148052, 0.216418", \
                        "0.0715296, 0.0901595, 0.128593, 0.198895, 0.278461");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0245197, 0.0321201, 0.048203, 0.0819743, 0.131421", \
                        "0.0335844, 0.0420475, 0.058132, 0.0924929, 0.142393", \
                        "0.0412192, 0.0544769, 0.0774903, 0.114485, 0.164423", \
                        "0.048836, 0.0670906, 0.0993942, 0.150794, 0.207745", \
                        "0.0576652, 0.0819361, 0.125376, 0.195317, 0.272841");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.00725096, 0.0152326, 0.0357383, 0.0825516, 0.152645", \
                        "0.0106922, 0.0170668, 0.0358338, 0.0825217, 0.152671", \
                        "0.0203864, 0.0299892, 0.0476989, 0.0863409, 0.152806", \
                        "0.0355771, 0.049303, 0.0727093, 0.112571, 0.168021", \
                        "0.062863, 0.0813778, 0.11291, 0.162824, 0.222473");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
