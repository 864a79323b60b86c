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
            value : 0.136479;
            when : "!A";
        }
        leakage_power () {
            value : 307.678;
            when : "A";
        }
        area : 27.5264;
        cell_leakage_power : 153.907;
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
            capacitance : 0.0437012;
            rise_capacitance : 0.0437372;
            fall_capacitance : 0.0436652;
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
                    values ("0.102982, 0.145041, 0.209967, 0.274076, 0.427475", \
                        "0.104377, 0.143333, 0.2087, 0.273168, 0.426919", \
                        "0.109106, 0.145277, 0.209306, 0.273389, 0.427008", \
                        "0.119713, 0.152738, 0.214321, 0.277154, 0.429154", \
                        "0.142317, 0.171226, 0.229021, 0.28953, 0.438334");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0473508, -0.0772083, -0.138262, -0.20138, -0.354271", \
                        "-0.0550719, -0.0853786, -0.14386, -0.205434, -0.356664", \
                        "-0.0553131, -0.0894786, -0.14866, -0.209649, -0.359582", \
                        "-0.0477985, -0.0868455, -0.149622, -0.211769, -0.361972", \
                        "-0.0276099, -0.0718937, -0.140506, -0.205965, -0.359649");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0258527, 0.0470912, 0.0790486, 0.110519, 0.185562", \
                        "0.0357493, 0.058847, 0.0908413, 0.122396, 0.197588", \
                        "0.0377736, 0.075442, 0.113785, 0.145053, 0.220092", \
                        "0.035321, 0.0863409, 0.143223, 0.185041, 0.262842", \
                        "0.0254063, 0.0898091, 0.167187, 0.226807, 0.33574");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0165809, 0.0452322, 0.0947521, 0.143734, 0.260682", \
                        "0.0265622, 0.0472438, 0.094937, 0.143757, 0.26072", \
                        "0.0406136, 0.0691856, 0.104684, 0.147219, 0.260666", \
                        "0.0549492, 0.0984022, 0.143863, 0.177119, 0.272965", \
                        "0.0808345, 0.135675, 0.200996, 0.24873, 0.335027");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0326989, 0.0541229, 0.0861958, 0.117205, 0.190754", \
                        "0.0435303, 0.0647519, 0.097784, 0.129389, 0.203606", \
                        "0.0594882, 0.0885682, 0.122595, 0.154368, 0.229075", \
                        "0.0795844, 0.120854, 0.167828, 0.20388, 0.278533", \
                        "0.109581, 0.166156, 0.230845, 0.280698, 0.374551");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.01122, 0.0361046, 0.079163, 0.122235, 0.225227", \
                        "0.0120905, 0.0360306, 0.0791181, 0.122173, 0.225252", \
                        "0.0223229, 0.0440973, 0.0809068, 0.122083, 0.225084", \
                        "0.0380888, 0.0678595, 0.103252, 0.136668, 0.22847", \
                        "0.0651249, 0.105325, 0.151002, 0.187847, 0.265659");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("rep_mix30_x8") {
        leakage_power () {
            value : 0.0586204;
            when : "!A";
        }
        leakage_power () {
            value : 90.3669;
            when : "A";
        }
        area : 32.5312;
        cell_leakage_power : 45.2128;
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
            capacitance : 0.0392524;
            rise_capacitance : 0.0392806;
            fall_capacitance : 0.0392243;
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
                    values ("0.0935072, 0.13409, 0.19879, 0.262915, 0.41637", \
                        "0.0916391, 0.131409, 0.197079, 0.261673, 0.415639", \
                        "0.0927877, 0.130858, 0.196037, 0.260701, 0.414963", \
                        "0.0961793, 0.132653, 0.196641, 0.26077, 0.414604", \
                        "0.103991, 0.138555, 0.200799, 0.263947, 0.416359");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0283626, -0.0599709, -0.122067, -0.185486, -0.338609", \
                        "-0.0353811, -0.0669368, -0.126637, -0.188785, -0.340574", \
                        "-0.0372623, -0.0711423, -0.131081, -0.192624, -0.343233", \
                        "-0.0357504, -0.072131, -0.133929, -0.195947, -0.346321", \
                        "-0.0293432, -0.0684261, -0.132898, -0.196417, -0.348249");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0249239, 0.0412356, 0.0666306, 0.0918071, 0.152015", \
                        "0.0410905, 0.0581631, 0.0839906, 0.109364, 0.169762", \
                        "0.0592236, 0.0871846, 0.115911, 0.141202, 0.201656", \
                        "0.0783363, 0.122823, 0.167763, 0.199766, 0.260854", \
                        "0.096813, 0.165273, 0.235402, 0.284696, 0.370537");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.014091, 0.0355408, 0.0731219, 0.11039, 0.198856", \
                        "0.0194732, 0.0368891, 0.073577, 0.110722, 0.198973", \
                        "0.036349, 0.0517715, 0.079364, 0.112394, 0.199031", \
                        "0.0611734, 0.0837012, 0.109474, 0.133676, 0.2061", \
                        "0.0984859, 0.134709, 0.17051, 0.197596, 0.253826");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0344721, 0.0579429, 0.0937256, 0.12857, 0.211438", \
                        "0.0468794, 0.070242, 0.107052, 0.142478, 0.225975", \
                        "0.0671915, 0.0972156, 0.134034, 0.169664, 0.253648", \
                        "0.0917616, 0.135662, 0.185243, 0.222718, 0.306544", \
                        "0.124117, 0.186989, 0.258244, 0.311928, 0.410715");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0169886, 0.0448668, 0.0928886, 0.140631, 0.255272", \
                        "0.0178682, 0.0447924, 0.0928208, 0.140646, 0.255288", \
                        "0.0303811, 0.0519169, 0.0938968, 0.140564, 0.255206", \
                        "0.0493374, 0.0781898, 0.113911, 0.151943, 0.256367", \
                        "0.0795842, 0.119369, 0.16582, 0.202955, 0.287806");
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
            value : 0.0203691;
            when : "!A";
        }
        leakage_power () {
            value : 205.124;
            when : "A";
        }
        area : 20.0192;
        cell_leakage_power : 102.572;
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
            capacitance : 0.0318353;
            rise_capacitance : 0.0318553;
            fall_capacitance : 0.0318154;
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
                    values ("0.074095, 0.115055, 0.179591, 0.243625, 0.397001", \
                        "0.074485, 0.113497, 0.178618, 0.242931, 0.396661", \
                        "0.0770837, 0.114086, 0.178465, 0.242675, 0.396387", \
                        "0.0830552, 0.117897, 0.18075, 0.2442, 0.397114", \
                        "0.0960238, 0.128004, 0.188579, 0.250618, 0.401464");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0324967, -0.0641799, -0.126591, -0.190156, -0.343419", \
                        "-0.0382274, -0.0692029, -0.129542, -0.192195, -0.344589", \
                        "-0.0392705, -0.0727696, -0.132699, -0.194664, -0.346117", \
                        "-0.0355914, -0.0729039, -0.134629, -0.196755, -0.347773", \
                        "-0.0243477, -0.0661513, -0.131781, -0.195622, -0.347905");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0294189, 0.0606326, 0.108084, 0.154849, 0.26676", \
                        "0.0402523, 0.0717289, 0.119375, 0.166353, 0.278395", \
                        "0.0437101, 0.0922801, 0.141754, 0.188624, 0.300681", \
                        "0.0402796, 0.109639, 0.18035, 0.231332, 0.343019", \
                        "0.0265444, 0.117768, 0.218653, 0.29275, 0.425555");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0198767, 0.0619337, 0.135013, 0.207889, 0.382022", \
                        "0.0269752, 0.0625088, 0.134944, 0.207751, 0.382084", \
                        "0.043599, 0.0786455, 0.138845, 0.208049, 0.382383", \
                        "0.058692, 0.115208, 0.170219, 0.227285, 0.385172", \
                        "0.0831963, 0.160169, 0.241049, 0.298068, 0.428076");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0335896, 0.0594025, 0.0986715, 0.137163, 0.229133", \
                        "0.0454774, 0.0717993, 0.112043, 0.150978, 0.24337", \
                        "0.0649255, 0.0993066, 0.139969, 0.179238, 0.272055", \
                        "0.0902492, 0.140754, 0.193928, 0.234165, 0.327054", \
                        "0.128637, 0.200119, 0.275892, 0.332266, 0.435289");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0113817, 0.041907, 0.0951024, 0.148326, 0.276125", \
                        "0.0119251, 0.0418725, 0.0949932, 0.148202, 0.27613", \
                        "0.0217595, 0.0473775, 0.0954803, 0.148242, 0.275966", \
                        "0.0375858, 0.0716192, 0.112092, 0.156236, 0.276256", \
                        "0.0647265, 0.11142, 0.161917, 0.202074, 0.300231");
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
            value : 0.272953;
            when : "!A0&!A1";
        }
        leakage_power () {
            value : 307.862;
            when : "!A0&A1";
        }
        leakage_power () {
            value : 307.862;
            when : "A0&!A1";
        }
        leakage_power () {
            value : 615.452;
            when : "A0&A1";
        }
        area : 110.106;
        cell_leakage_power : 307.862;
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
            capacitance : 0.0436985;
            rise_capacitance : 0.0437142;
            fall_capacitance : 0.0436828;
            max_transition : 0.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0436972;
            rise_capacitance : 0.0437126;
            fall_capacitance : 0.0436819;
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
                    values ("0.104413, 0.146061, 0.211049, 0.275235, 0.428821", \
                        "0.104769, 0.143737, 0.209305, 0.273922, 0.428006", \
                        "0.109091, 0.145472, 0.209484, 0.273647, 0.427712", \
                        "0.119573, 0.152964, 0.214526, 0.277289, 0.429454", \
                        "0.142402, 0.171857, 0.229746, 0.290224, 0.438842");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0449813, -0.0759816, -0.137197, -0.200313, -0.353203", \
                        "-0.055137, -0.0856455, -0.143939, -0.205267, -0.356161", \
                        "-0.0556186, -0.0898116, -0.149128, -0.210043, -0.359666", \
                        "-0.047804, -0.0868574, -0.149971, -0.212283, -0.362513", \
                        "-0.0266856, -0.0712018, -0.140192, -0.205962, -0.360216");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0195826, 0.0381963, 0.0671999, 0.0957101, 0.164035", \
                        "0.029792, 0.0508497, 0.079817, 0.108506, 0.177002", \
                        "0.0316059, 0.0669701, 0.103335, 0.131743, 0.200105", \
                        "0.0284579, 0.077311, 0.131718, 0.171492, 0.243958", \
                        "0.0175822, 0.0801075, 0.154822, 0.212061, 0.316187");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0155866, 0.0405999, 0.0836924, 0.126648, 0.229899", \
                        "0.0261658, 0.042795, 0.083618, 0.126707, 0.229681", \
                        "0.0384326, 0.0656983, 0.0945683, 0.130979, 0.229731", \
                        "0.0523074, 0.0933269, 0.134621, 0.162933, 0.244604", \
                        "0.0766331, 0.129935, 0.191098, 0.234482, 0.310631");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0251186, 0.0443383, 0.0740429, 0.102834, 0.171248", \
                        "0.0363133, 0.0561497, 0.0869163, 0.116451, 0.185657", \
                        "0.0509535, 0.0796132, 0.112342, 0.141926, 0.211631", \
                        "0.0698853, 0.110369, 0.156439, 0.191489, 0.261516", \
                        "0.0983628, 0.154045, 0.217146, 0.265814, 0.356689");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.00981996, 0.0319179, 0.0700145, 0.108124, 0.199562", \
                        "0.0121602, 0.0319071, 0.0700388, 0.108159, 0.199644", \
                        "0.0217627, 0.0424885, 0.0731884, 0.108641, 0.199634", \
                        "0.0370028, 0.065874, 0.0980808, 0.125976, 0.204478", \
                        "0.0636233, 0.10277, 0.145675, 0.179189, 0.245806");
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
                    values ("0.104407, 0.146054, 0.211042, 0.275228, 0.428814", \
                        "0.104762, 0.14373, 0.209298, 0.273915, 0.428", \
                        "0.109085, 0.145465, 0.209478, 0.27364, 0.427706", \
                        "0.119566, 0.152957, 0.21452, 0.277283, 0.429448", \
                        "0.142396, 0.171851, 0.229739, 0.290218, 0.438835");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("-0.0449747, -0.0759751, -0.13719, -0.200307, -0.353197", \
                        "-0.0551288, -0.0856392, -0.143933, -0.20526, -0.356155", \
                        "-0.055612, -0.089805, -0.149121, -0.210037, -0.359659", \
                        "-0.0477973, -0.0868553, -0.149964, -0.212277, -0.362507", \
                        "-0.0266791, -0.0711958, -0.140185, -0.205957, -0.360209");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0195824, 0.0381961, 0.0671998, 0.0957132, 0.164037", \
                        "0.029792, 0.0508496, 0.0798165, 0.108506, 0.177001", \
                        "0.0316059, 0.0669701, 0.103335, 0.131743, 0.200104", \
                        "0.0284579, 0.077311, 0.131718, 0.171492, 0.243957", \
                        "0.0175822, 0.0801075, 0.154822, 0.212061, 0.316187");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0155866, 0.0405998, 0.0836925, 0.126652, 0.229898", \
                        "0.0261658, 0.0427951, 0.0836159, 0.126707, 0.229683", \
                        "0.0384326, 0.0656983, 0.0945686, 0.130979, 0.22973", \
                        "0.0523074, 0.0933269, 0.134621, 0.162932, 0.2446", \
                        "0.0766331, 0.129935, 0.191098, 0.234482, 0.310633");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.0251184, 0.0443388, 0.0740431, 0.102834, 0.171248", \
                        "0.0363138, 0.0561497, 0.0869078, 0.116453, 0.185645", \
                        "0.0509536, 0.0796132, 0.112342, 0.141932, 0.21163", \
                        "0.0698853, 0.110387, 0.156438, 0.191489, 0.26152", \
                        "0.0983631, 0.154085, 0.217145, 0.265844, 0.35669");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.12, 0.25, 0.5");
                    index_2 ("0.001, 0.03, 0.08, 0.13, 0.25");
                    values ("0.00981933, 0.0319177, 0.0700146, 0.108124, 0.199562", \
                        "0.0121608, 0.0319176, 0.0700379, 0.108165, 0.199721", \
                        "0.0217627, 0.0424885, 0.0731878, 0.108623, 0.199634", \
                        "0.0370028, 0.0658314, 0.0980808, 0.125977, 0.204475", \
                        "0.063624, 0.102736, 0.145675, 0.179193, 0.245837");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
