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
            value : 0.0399213;
            when : "!A0&!A1";
        }
        leakage_power () {
            value : 103.575;
            when : "!A0&A1";
        }
        leakage_power () {
            value : 103.575;
            when : "A0&!A1";
        }
        leakage_power () {
            value : 207.11;
            when : "A0&A1";
        }
        area : 110.106;
        cell_leakage_power : 103.575;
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
            capacitance : 0.0455537;
            rise_capacitance : 0.0455636;
            fall_capacitance : 0.0455439;
            max_transition : 0.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0455528;
            rise_capacitance : 0.0455627;
            fall_capacitance : 0.0455429;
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
                    values ("0.133684, 0.160659, 0.220858, 0.35201, 0.546796", \
                        "0.138536, 0.161194, 0.218731, 0.349954, 0.545323", \
                        "0.152807, 0.172787, 0.226488, 0.353571, 0.546863", \
                        "0.183363, 0.200263, 0.249245, 0.37044, 0.558745", \
                        "0.245785, 0.259226, 0.301812, 0.414383, 0.594851");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0640144, -0.0813948, -0.132206, -0.258177, -0.451204", \
                        "-0.073141, -0.0928873, -0.143434, -0.265912, -0.456153", \
                        "-0.0639976, -0.088056, -0.14422, -0.269688, -0.459868", \
                        "-0.0362569, -0.0645464, -0.128298, -0.262381, -0.457073", \
                        "0.0245407, -0.00798075, -0.0803527, -0.228054, -0.433754");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0141394, 0.0207645, 0.0356026, 0.0679065, 0.115831", \
                        "0.021001, 0.0312737, 0.0479159, 0.0800241, 0.128071", \
                        "0.0243645, 0.0385766, 0.0639845, 0.102992, 0.150354", \
                        "0.0282277, 0.0462546, 0.0793748, 0.133829, 0.192894", \
                        "0.0314118, 0.0549191, 0.0969797, 0.167554, 0.248239");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0106603, 0.0190497, 0.0400586, 0.0879335, 0.159724", \
                        "0.0215957, 0.0280191, 0.0431933, 0.0879302, 0.159744", \
                        "0.0274314, 0.0405456, 0.0626994, 0.0981236, 0.161805", \
                        "0.040566, 0.0558963, 0.0855806, 0.132218, 0.185827", \
                        "0.0648706, 0.0831329, 0.118613, 0.181112, 0.249331");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0165582, 0.0228104, 0.0368218, 0.0666026, 0.110318", \
                        "0.024524, 0.0328441, 0.0478501, 0.0782811, 0.122544", \
                        "0.0306126, 0.0433273, 0.0657186, 0.100943, 0.145072", \
                        "0.0364504, 0.0541437, 0.0852589, 0.134451, 0.18836", \
                        "0.0434916, 0.0669425, 0.108577, 0.175115, 0.248505");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.00586835, 0.0125527, 0.0292727, 0.0674929, 0.124823", \
                        "0.0101793, 0.0164069, 0.0302884, 0.0675016, 0.124841", \
                        "0.0193104, 0.0286879, 0.0444245, 0.0739038, 0.125799", \
                        "0.0341261, 0.047434, 0.0690869, 0.103192, 0.145508", \
                        "0.0609221, 0.0786983, 0.108131, 0.153243, 0.203926");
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
                    values ("0.133675, 0.160651, 0.22085, 0.352002, 0.546788", \
                        "0.138527, 0.161189, 0.218723, 0.349945, 0.545314", \
                        "0.152799, 0.172779, 0.22648, 0.353563, 0.546854", \
                        "0.183354, 0.200255, 0.249237, 0.370432, 0.558737", \
                        "0.245777, 0.259217, 0.301804, 0.414375, 0.594841");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("-0.0640061, -0.0813865, -0.132197, -0.258168, -0.451196", \
                        "-0.0731327, -0.0928805, -0.143426, -0.265903, -0.456145", \
                        "-0.0639898, -0.0880476, -0.144211, -0.26968, -0.459859", \
                        "-0.0362486, -0.0645395, -0.12829, -0.262373, -0.457065", \
                        "0.0245501, -0.00797235, -0.0803444, -0.228045, -0.433749");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0141394, 0.0207645, 0.0356028, 0.0679064, 0.115831", \
                        "0.021001, 0.0312737, 0.0479158, 0.0800234, 0.128071", \
                        "0.0243645, 0.0385766, 0.0639845, 0.102992, 0.150353", \
                        "0.0282277, 0.0462546, 0.0793748, 0.133829, 0.192894", \
                        "0.0314118, 0.0549191, 0.0969797, 0.167554, 0.248239");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0106603, 0.01905, 0.0400589, 0.0879335, 0.159725", \
                        "0.0215957, 0.0280194, 0.0431935, 0.087931, 0.159747", \
                        "0.0274314, 0.0405456, 0.0626994, 0.0981236, 0.161805", \
                        "0.040566, 0.0558963, 0.0855806, 0.132218, 0.185826", \
                        "0.0648706, 0.0831329, 0.118613, 0.181112, 0.249331");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.0165582, 0.0228104, 0.0368218, 0.0666026, 0.110318", \
                        "0.024524, 0.0328421, 0.0478502, 0.0782806, 0.122544", \
                        "0.0306143, 0.0433273, 0.0657187, 0.100943, 0.145073", \
                        "0.0364505, 0.0541398, 0.0852588, 0.134451, 0.18836", \
                        "0.0434915, 0.0669427, 0.108577, 0.175113, 0.248503");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.015, 0.05, 0.13, 0.25");
                    values ("0.00586829, 0.0125526, 0.0292725, 0.0674929, 0.124822", \
                        "0.0101794, 0.0164115, 0.0302884, 0.0674969, 0.124846", \
                        "0.0193113, 0.0286879, 0.0444237, 0.0739467, 0.125838", \
                        "0.0341261, 0.0474169, 0.0690868, 0.103193, 0.145508", \
                        "0.0609216, 0.0786993, 0.108131, 0.153248, 0.203926");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
