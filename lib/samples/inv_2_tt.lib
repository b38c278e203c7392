/* helva_sky130_fd_sc_hd__tt_025C_1v80: written by helva lib from the tables in build/nldm/tt; HELVA's own ngspice tables. Do not edit. */
library ("helva_sky130_fd_sc_hd__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.5000000000;
    nom_process : 1.0;
    nom_voltage : 1.8000;
    nom_temperature : 25.00;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8000;
        temperature : 25.00;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0000);
    voltage_map ("VNB", 0.0000);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VPWR", 1.8000);
    lu_table_template ("del_1_9_11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.753600;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00470642;
            rise_capacitance : 0.00470713;
            fall_capacitance : 0.00470571;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_transition : 1.5000000000;
            max_capacitance : 0.2773746183;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_9_11") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753720000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014764100, 0.0029179950, 0.0043595800, 0.0086162900, 0.0128730000, 0.0254424000, 0.0380118000, 0.0751269000, 0.1122420000, 0.3314310000");
                    values ("0.0192376, 0.0233824, 0.0292632, 0.0349660, 0.0512915, 0.0672777, 0.1138872, 0.1601843, 0.2966026, 0.4330808, 1.2397630", \
                        "0.0248175, 0.0287580, 0.0344880, 0.0401388, 0.0565158, 0.0726209, 0.1195074, 0.1660144, 0.3026790, 0.4389786, 1.2453260", \
                        "0.0374952, 0.0423424, 0.0481040, 0.0535844, 0.0697263, 0.0857757, 0.1327763, 0.1794420, 0.3164921, 0.4531306, 1.2583220", \
                        "0.0579596, 0.0656690, 0.0750485, 0.0829819, 0.1018756, 0.1176925, 0.1644051, 0.2110428, 0.3482896, 0.4851604, 1.2912450", \
                        "0.0913778, 0.1037985, 0.1189367, 0.1317010, 0.1617517, 0.1855095, 0.2391976, 0.2854943, 0.4224231, 0.5592980, 1.3662820", \
                        "0.1218562, 0.1380467, 0.1579954, 0.1749405, 0.2149684, 0.2465564, 0.3172662, 0.3715868, 0.5086952, 0.6453521, 1.4523220", \
                        "0.1488616, 0.1678954, 0.1915582, 0.2118147, 0.2600247, 0.2982157, 0.3835460, 0.4486631, 0.5954233, 0.7318143, 1.5384790", \
                        "0.2050730, 0.2289440, 0.2589867, 0.2850190, 0.3479437, 0.3984439, 0.5119327, 0.5983422, 0.7874530, 0.9319863, 1.7374400", \
                        "0.2569841, 0.2844808, 0.3193026, 0.3496687, 0.4238673, 0.4840731, 0.6206838, 0.7250720, 0.9528462, 1.1246080, 1.9369160");
                }
                cell_fall ("del_1_9_11") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753720000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014764100, 0.0029179950, 0.0043595800, 0.0086162900, 0.0128730000, 0.0254424000, 0.0380118000, 0.0751269000, 0.1122420000, 0.3314310000");
                    values ("0.0112369, 0.0130266, 0.0155450, 0.0179835, 0.0249952, 0.0318989, 0.0521243, 0.0722550, 0.1316318, 0.1913530, 0.5430867", \
                        "0.0151779, 0.0174692, 0.0202174, 0.0226784, 0.0297648, 0.0367217, 0.0570397, 0.0772445, 0.1366883, 0.1961725, 0.5475736", \
                        "0.0199329, 0.0235674, 0.0280245, 0.0318049, 0.0407956, 0.0480246, 0.0683930, 0.0886512, 0.1482603, 0.2077536, 0.5582386", \
                        "0.0243309, 0.0301091, 0.0371881, 0.0431938, 0.0574517, 0.0688019, 0.0945384, 0.1151376, 0.1747423, 0.2342994, 0.5854709", \
                        "0.0241257, 0.0333611, 0.0446620, 0.0542370, 0.0769216, 0.0949356, 0.1355379, 0.1667928, 0.2363120, 0.2956731, 0.6470099", \
                        "0.0175041, 0.0297117, 0.0446688, 0.0573456, 0.0873829, 0.1112205, 0.1648382, 0.2059537, 0.2968437, 0.3662630, 0.7177420", \
                        "0.0078097, 0.0224537, 0.0404143, 0.0556501, 0.0918031, 0.1205103, 0.1850366, 0.2344497, 0.3433580, 0.4261543, 0.7886036", \
                        "-0.0203050, -0.0012055, 0.0223215, 0.0423442, 0.0900160, 0.1279473, 0.2133181, 0.2786596, 0.4221575, 0.5307658, 0.9528577", \
                        "-0.0527437, -0.0301134, -0.0021187, 0.0217775, 0.0788296, 0.1243640, 0.2270596, 0.3057047, 0.4782626, 0.6085976, 1.1100970");
                }
                rise_transition ("del_1_9_11") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753720000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014764100, 0.0029179950, 0.0043595800, 0.0086162900, 0.0128730000, 0.0254424000, 0.0380118000, 0.0751269000, 0.1122420000, 0.3314310000");
                    values ("0.0132208, 0.0183485, 0.0259170, 0.0334804, 0.0558150, 0.0781432, 0.1440605, 0.2099845, 0.4046429, 0.5992671, 1.7487360", \
                        "0.0132365, 0.0183492, 0.0259161, 0.0334831, 0.0558116, 0.0781376, 0.1440663, 0.2099829, 0.4046436, 0.5992753, 1.7488150", \
                        "0.0188444, 0.0222313, 0.0281439, 0.0346613, 0.0558142, 0.0781455, 0.1440604, 0.2099937, 0.4046468, 0.5992890, 1.7488120", \
                        "0.0307690, 0.0358315, 0.0421811, 0.0474879, 0.0634552, 0.0821298, 0.1440933, 0.2099961, 0.4046445, 0.5992840, 1.7488180", \
                        "0.0512952, 0.0592737, 0.0688336, 0.0768729, 0.0962026, 0.1121777, 0.1603779, 0.2170347, 0.4046251, 0.5993052, 1.7488380", \
                        "0.0693503, 0.0802010, 0.0931803, 0.1039407, 0.1289971, 0.1489688, 0.1960564, 0.2436236, 0.4118333, 0.5994477, 1.7488060", \
                        "0.0845632, 0.0976774, 0.1135684, 0.1267841, 0.1573093, 0.1811400, 0.2355704, 0.2801415, 0.4318088, 0.6072272, 1.7487990", \
                        "0.1148209, 0.1316120, 0.1526016, 0.1704094, 0.2120149, 0.2441541, 0.3149553, 0.3696246, 0.5041926, 0.6557473, 1.7488400", \
                        "0.1419140, 0.1612175, 0.1858507, 0.2071009, 0.2576736, 0.2971961, 0.3834080, 0.4483811, 0.5954037, 0.7292776, 1.7522970");
                }
                fall_transition ("del_1_9_11") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753720000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0014764100, 0.0029179950, 0.0043595800, 0.0086162900, 0.0128730000, 0.0254424000, 0.0380118000, 0.0751269000, 0.1122420000, 0.3314310000");
                    values ("0.0052573, 0.0073203, 0.0103609, 0.0134049, 0.0223975, 0.0314035, 0.0579487, 0.0845001, 0.1629464, 0.2414092, 0.7046053", \
                        "0.0074826, 0.0089088, 0.0113016, 0.0139367, 0.0223974, 0.0313916, 0.0579699, 0.0845331, 0.1629647, 0.2414039, 0.7046505", \
                        "0.0123917, 0.0146867, 0.0175532, 0.0200588, 0.0265193, 0.0337974, 0.0581776, 0.0845337, 0.1629731, 0.2414013, 0.7046417", \
                        "0.0215104, 0.0250275, 0.0293115, 0.0329619, 0.0418333, 0.0491332, 0.0680679, 0.0897673, 0.1630970, 0.2414067, 0.7046791", \
                        "0.0378995, 0.0434959, 0.0502285, 0.0558819, 0.0692734, 0.0800341, 0.1049950, 0.1249799, 0.1819486, 0.2493725, 0.7044227", \
                        "0.0536710, 0.0610736, 0.0699639, 0.0774132, 0.0949353, 0.1088534, 0.1406535, 0.1657158, 0.2235204, 0.2797916, 0.7047131", \
                        "0.0678659, 0.0767242, 0.0874146, 0.0963771, 0.1174025, 0.1340333, 0.1717012, 0.2011116, 0.2682796, 0.3221408, 0.7125080", \
                        "0.0973741, 0.1089830, 0.1230543, 0.1348737, 0.1626187, 0.1845228, 0.2336683, 0.2716406, 0.3569511, 0.4238084, 0.7660931", \
                        "0.1244054, 0.1381933, 0.1550203, 0.1692021, 0.2025978, 0.2288961, 0.2878356, 0.3330997, 0.4339633, 0.5121288, 0.8496996");
                }
            }
        }
    }
}
