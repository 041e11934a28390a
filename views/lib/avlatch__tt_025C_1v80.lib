/* avlatch__tt_025C_1v80: Liberty of the avlatch cells at tt_025C_1v80 (tt, 1.8 V, 25.0 C).
   Written by avlatch.characterize.liberty from ngspice runs of avlatch.characterize.run on the
   netlists that `signoff extract` writes, with the kit's combined sky130 models; axes and
   thresholds from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib. Do not edit: `make models`. */
library ("avlatch__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    cell ("av_c2_1") {
        leakage_power () {
            value : 0.0027314150;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0028270260;
            when : "!A&B&!X";
        }
        leakage_power () {
            value : 0.0044188530;
            when : "!A&B&X";
        }
        leakage_power () {
            value : 0.0028194320;
            when : "A&!B&!X";
        }
        leakage_power () {
            value : 0.0083187830;
            when : "A&!B&X";
        }
        leakage_power () {
            value : 0.0083132750;
            when : "A&B";
        }
        area : 10.0096000000;
        cell_footprint : "av_c2";
        cell_leakage_power : 0.0049047973;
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
        statetable ("A B", "IQ") {
            table : "L L : - : L, \
                     L H : - : N, \
                     H L : - : N, \
                     H H : - : H";
        }
        pin ("A") {
            capacitance : 0.0029624778;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0029624778;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0038694371, 0.0039698771, 0.0039876521, 0.0040118531, 0.0040073441, 0.0040120601, 0.0040031051");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0033536043, -0.0034429293, -0.0034895853, -0.0035217153, -0.0035324073, -0.0035490843, -0.0035539983");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0029332500;
        }
        pin ("B") {
            capacitance : 0.0034500500;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0034500500;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040677463, 0.0041233123, 0.0041489443, 0.0041839183, 0.0041690503, 0.0041675113, 0.0041721553");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0038471410, -0.0039855880, -0.0040568410, -0.0041012920, -0.0041183380, -0.0041318290, -0.0041292460");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0034461500;
        }
        pin ("X") {
            direction : "output";
            state_function : "IQ";
            internal_node : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0210374536, 0.0211053136, 0.0213045738, 0.0216908536, 0.0220540442, 0.0221592332, 0.0221791419", \
                        "0.0208489936, 0.0209310736, 0.0211368138, 0.0215209336, 0.0218913242, 0.0219990332, 0.0220184019", \
                        "0.0205595536, 0.0206360536, 0.0208227138, 0.0211971136, 0.0215835242, 0.0216975332, 0.0217152819", \
                        "0.0202443736, 0.0203278936, 0.0205158138, 0.0208687936, 0.0212485442, 0.0213742532, 0.0213889419", \
                        "0.0200753536, 0.0201223336, 0.0202701138, 0.0205807936, 0.0209601842, 0.0211641932, 0.0211970619", \
                        "0.0198955336, 0.0199201936, 0.0200317938, 0.0202891936, 0.0206858642, 0.0210367532, 0.0211884219", \
                        "0.0201703936, 0.0201585136, 0.0202083738, 0.0203671336, 0.0207011642, 0.0211263932, 0.0214393419");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0117783619, 0.0119008410, 0.0121474410, 0.0124892500, 0.0126938231, 0.0126597646, 0.0117930328", \
                        "0.0116828899, 0.0118041990, 0.0120421410, 0.0124109500, 0.0126430631, 0.0126111646, 0.0117120328", \
                        "0.0115535959, 0.0116450250, 0.0118655610, 0.0122439100, 0.0125152631, 0.0125301646, 0.0115896328", \
                        "0.0111910579, 0.0112842690, 0.0115003410, 0.0118023700, 0.0121763231, 0.0123465646, 0.0113862328", \
                        "0.0106924399, 0.0107260350, 0.0108276810, 0.0111590500, 0.0115916831, 0.0119703646, 0.0109632328", \
                        "0.0103540219, 0.0103858350, 0.0104680410, 0.0106672900, 0.0109525031, 0.0114645646, 0.0103314328", \
                        "0.0105739279, 0.0105734850, 0.0105915210, 0.0106811500, 0.0107869031, 0.0108381646, 0.0097644328");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0206187095, 0.0206847669, 0.0208764600, 0.0212706366, 0.0217363790, 0.0220329168, 0.0222384749", \
                        "0.0204925295, 0.0205715469, 0.0207693600, 0.0211633566, 0.0216330590, 0.0219299568, 0.0221349749", \
                        "0.0203517695, 0.0204289869, 0.0206124000, 0.0209939766, 0.0214748390, 0.0217728168, 0.0219762149", \
                        "0.0201834695, 0.0202709469, 0.0204484200, 0.0208217166, 0.0212935790, 0.0215971368, 0.0218014349", \
                        "0.0200922095, 0.0201460269, 0.0203055000, 0.0206451366, 0.0211045790, 0.0214507968, 0.0216730949", \
                        "0.0199030295, 0.0199498269, 0.0200781600, 0.0203729766, 0.0208338590, 0.0212698968, 0.0215744549", \
                        "0.0199717895, 0.0199782669, 0.0200628600, 0.0202741566, 0.0206657390, 0.0211402968, 0.0215533949");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0106199341, 0.0107407753, 0.0109879513, 0.0113825006, 0.0117371950, 0.0118925001, 0.0111427483", \
                        "0.0104235001, 0.0105431533, 0.0107768113, 0.0111909806, 0.0115508950, 0.0117053001, 0.0109357483", \
                        "0.0102587461, 0.0103556113, 0.0105926713, 0.0110104406, 0.0113811550, 0.0115631001, 0.0107647483", \
                        "0.0100084201, 0.0101160853, 0.0103557913, 0.0106882406, 0.0111316750, 0.0113939001, 0.0105613483", \
                        "0.0096787861, 0.0097331893, 0.0098476513, 0.0102247406, 0.0106975150, 0.0111095001, 0.0101905483", \
                        "0.0094249141, 0.0094709653, 0.0095780113, 0.0098166806, 0.0101351950, 0.0106793001, 0.0095803483", \
                        "0.0095305381, 0.0095458453, 0.0095906113, 0.0097229006, 0.0098608750, 0.0099593001, 0.0088909483");
                }
                related_pin : "B";
            }
            max_capacitance : 0.1556500000;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.3038417000, 0.3114174000, 0.3281892000, 0.3616823000, 0.4258554000, 0.5580941000, 0.8709589000", \
                        "0.3054149000, 0.3129181000, 0.3297509000, 0.3632360000, 0.4275104000, 0.5597954000, 0.8726296000", \
                        "0.3121896000, 0.3196249000, 0.3361616000, 0.3695335000, 0.4337941000, 0.5661183000, 0.8789668000", \
                        "0.3352306000, 0.3426208000, 0.3589913000, 0.3921014000, 0.4562512000, 0.5885855000, 0.9014361000", \
                        "0.4009517000, 0.4082885000, 0.4245197000, 0.4575575000, 0.5215491000, 0.6539044000, 0.9667304000", \
                        "0.5580760000, 0.5655517000, 0.5819486000, 0.6152266000, 0.6796325000, 0.8124758000, 1.1255400000", \
                        "0.8457331000, 0.8551063000, 0.8748842000, 0.9133585000, 0.9832296000, 1.1205580000, 1.4359840000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.1150342000, 0.1222540000, 0.1399136000, 0.1824251000, 0.2878989000, 0.5591430000, 1.2646700000", \
                        "0.1199424000, 0.1271771000, 0.1448215000, 0.1873425000, 0.2929565000, 0.5641690000, 1.2695710000", \
                        "0.1304858000, 0.1376988000, 0.1552105000, 0.1976290000, 0.3034531000, 0.5748602000, 1.2802130000", \
                        "0.1543285000, 0.1614266000, 0.1787764000, 0.2210499000, 0.3271039000, 0.5991704000, 1.3047210000", \
                        "0.1970336000, 0.2042432000, 0.2217240000, 0.2642655000, 0.3704825000, 0.6432169000, 1.3493780000", \
                        "0.2515226000, 0.2591275000, 0.2771502000, 0.3196899000, 0.4257517000, 0.6990159000, 1.4056230000", \
                        "0.2995332000, 0.3086796000, 0.3290078000, 0.3730598000, 0.4784942000, 0.7509518000, 1.4583640000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0583096500, 0.0622637800, 0.0723165200, 0.0958135800, 0.1515800000, 0.2957787000, 0.6888004000", \
                        "0.0580112800, 0.0622200900, 0.0723746900, 0.0957995600, 0.1515158000, 0.2957038000, 0.6887063000", \
                        "0.0580453900, 0.0624383800, 0.0723129000, 0.0955211900, 0.1515614000, 0.2957279000, 0.6886556000", \
                        "0.0577626700, 0.0619889400, 0.0721085000, 0.0955268900, 0.1515941000, 0.2956829000, 0.6886718000", \
                        "0.0582100300, 0.0621900300, 0.0720729600, 0.0956806500, 0.1516004000, 0.2959787000, 0.6887776000", \
                        "0.0613522000, 0.0648585100, 0.0744337700, 0.0973144500, 0.1524869000, 0.2963036000, 0.6890198000", \
                        "0.0829419700, 0.0870673900, 0.0968227900, 0.1177737000, 0.1678490000, 0.3058094000, 0.6929541000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0457304900, 0.0534300300, 0.0741195100, 0.1291665000, 0.2763617000, 0.6622702000, 1.6677920000", \
                        "0.0457018400, 0.0533671300, 0.0739043800, 0.1292219000, 0.2763174000, 0.6622590000, 1.6679450000", \
                        "0.0457250000, 0.0533695700, 0.0739836600, 0.1292585000, 0.2763956000, 0.6623362000, 1.6676310000", \
                        "0.0461702200, 0.0539502100, 0.0746248700, 0.1292852000, 0.2764034000, 0.6623173000, 1.6680870000", \
                        "0.0484125300, 0.0555577800, 0.0757950900, 0.1304649000, 0.2767230000, 0.6625687000, 1.6678010000", \
                        "0.0549506400, 0.0618525300, 0.0804193300, 0.1327069000, 0.2775620000, 0.6629507000, 1.6687040000", \
                        "0.0701638000, 0.0767777000, 0.0928145100, 0.1400030000, 0.2799768000, 0.6649909000, 1.6747650000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.3053345000, 0.3127598000, 0.3292749000, 0.3625269000, 0.4267275000, 0.5591777000, 0.8721904000", \
                        "0.3088602000, 0.3163006000, 0.3328656000, 0.3661263000, 0.4303936000, 0.5628774000, 0.8758951000", \
                        "0.3185926000, 0.3260067000, 0.3424289000, 0.3756738000, 0.4399584000, 0.5724784000, 0.8855137000", \
                        "0.3426977000, 0.3500760000, 0.3664730000, 0.3995749000, 0.4638019000, 0.5963199000, 0.9093571000", \
                        "0.4001619000, 0.4075094000, 0.4238136000, 0.4568766000, 0.5210253000, 0.6535845000, 0.9666357000", \
                        "0.5305624000, 0.5381230000, 0.5549000000, 0.5884104000, 0.6531185000, 0.7862149000, 1.0995570000", \
                        "0.7744317000, 0.7830465000, 0.8019840000, 0.8395603000, 0.9098594000, 1.0482450000, 1.3641400000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.1170041000, 0.1242406000, 0.1418799000, 0.1845750000, 0.2906977000, 0.5627080000, 1.2686910000", \
                        "0.1216077000, 0.1288234000, 0.1464610000, 0.1891251000, 0.2952674000, 0.5672754000, 1.2732070000", \
                        "0.1307070000, 0.1379150000, 0.1554179000, 0.1980266000, 0.3042423000, 0.5763681000, 1.2822610000", \
                        "0.1501811000, 0.1573377000, 0.1747952000, 0.2172656000, 0.3235763000, 0.5960457000, 1.3021350000", \
                        "0.1868252000, 0.1941311000, 0.2117979000, 0.2544883000, 0.3609248000, 0.6338113000, 1.3403120000", \
                        "0.2383095000, 0.2460601000, 0.2643925000, 0.3074512000, 0.4139443000, 0.6872471000, 1.3941250000", \
                        "0.2870521000, 0.2962029000, 0.3166328000, 0.3614771000, 0.4679642000, 0.7409368000, 1.4485360000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0583850800, 0.0624262700, 0.0724195000, 0.0957510000, 0.1514401000, 0.2955909000, 0.6886611000", \
                        "0.0580503100, 0.0625489800, 0.0724121100, 0.0957741900, 0.1514804000, 0.2955682000, 0.6886202000", \
                        "0.0582847200, 0.0623228600, 0.0722090900, 0.0956060000, 0.1514484000, 0.2955448000, 0.6886126000", \
                        "0.0576900500, 0.0619511300, 0.0720835600, 0.0955372000, 0.1514102000, 0.2955804000, 0.6886429000", \
                        "0.0582717500, 0.0622597900, 0.0722140200, 0.0955632900, 0.1514793000, 0.2957519000, 0.6887647000", \
                        "0.0615853400, 0.0659719600, 0.0755463600, 0.0980540000, 0.1528341000, 0.2964546000, 0.6889505000", \
                        "0.0746692100, 0.0788028900, 0.0890078100, 0.1125167000, 0.1662353000, 0.3059026000, 0.6933368000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0456428100, 0.0534499300, 0.0739519100, 0.1291764000, 0.2763150000, 0.6623145000, 1.6679720000", \
                        "0.0456532400, 0.0534190800, 0.0738869800, 0.1291093000, 0.2762752000, 0.6623159000, 1.6679000000", \
                        "0.0455941100, 0.0532718000, 0.0739380100, 0.1291626000, 0.2764099000, 0.6622398000, 1.6679350000", \
                        "0.0462152800, 0.0539155800, 0.0745219700, 0.1292606000, 0.2764896000, 0.6623920000, 1.6682100000", \
                        "0.0484047100, 0.0558580900, 0.0759506000, 0.1305315000, 0.2766997000, 0.6627490000, 1.6678380000", \
                        "0.0542214600, 0.0613956100, 0.0802260600, 0.1329368000, 0.2776760000, 0.6629360000, 1.6692710000", \
                        "0.0667441800, 0.0737210200, 0.0908923100, 0.1394874000, 0.2803113000, 0.6653077000, 1.6738020000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
