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
    cell ("av_c2r_1") {
        leakage_power () {
            value : 0.0027282050;
            when : "!A&!B&!RESET_B";
        }
        leakage_power () {
            value : 0.0027549840;
            when : "!A&!B&RESET_B";
        }
        leakage_power () {
            value : 0.0027351000;
            when : "!A&B&!RESET_B";
        }
        leakage_power () {
            value : 0.0029236490;
            when : "!A&B&RESET_B&!X";
        }
        leakage_power () {
            value : 0.0054653780;
            when : "!A&B&RESET_B&X";
        }
        leakage_power () {
            value : 0.0029270460;
            when : "A&!B&RESET_B&!X";
        }
        leakage_power () {
            value : 0.0078814450;
            when : "A&!B&RESET_B&X";
        }
        leakage_power () {
            value : 0.0078674570;
            when : "A&B&RESET_B";
        }
        area : 12.5120000000;
        cell_footprint : "av_c2r";
        cell_leakage_power : 0.0044104080;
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
        statetable ("A B RESET_B", "IQ") {
            table : "L L L : - : L, \
                     L L H : - : L, \
                     L H L : - : L, \
                     L H H : - : N, \
                     H L L : - : L, \
                     H L H : - : N, \
                     H H L : - : L, \
                     H H H : - : H";
        }
        pin ("A") {
            capacitance : 0.0034504111;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0034474000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0047196821, 0.0047990891, 0.0048303371, 0.0048710711, 0.0048489851, 0.0048523781, 0.0048404981");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0041187781, -0.0042316381, -0.0042898951, -0.0043293151, -0.0043455601, -0.0043555771, -0.0043625251");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0034504111;
        }
        pin ("B") {
            capacitance : 0.0041643556;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0041307833;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0047017246, 0.0047748046, 0.0048059386, 0.0048432286, 0.0048419506, 0.0048443686, 0.0048448966");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0044886520, -0.0046526860, -0.0047382760, -0.0047821960, -0.0048013000, -0.0048157360, -0.0048087160");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0041643556;
        }
        pin ("RESET_B") {
            capacitance : 0.0018768778;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018768778;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0028051128, 0.0028469088, 0.0028762038, 0.0028800918, 0.0028811808, 0.0028776618, 0.0028797048");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0003504674, 0.0003009089, 0.0002815895, 0.0002754101, 0.0002594333, 0.0002490842, 0.0002396765");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012702556;
        }
        pin ("X") {
            direction : "output";
            state_function : "IQ";
            internal_node : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0276994970, 0.0277585373, 0.0279451985, 0.0283302188, 0.0287818505, 0.0289928331, 0.0290971914", \
                        "0.0275200370, 0.0275958173, 0.0277855385, 0.0281689388, 0.0286274105, 0.0288405531, 0.0289427514", \
                        "0.0272498570, 0.0273223973, 0.0274878185, 0.0278805788, 0.0283480505, 0.0285692931, 0.0286677114", \
                        "0.0269055170, 0.0269719373, 0.0271407785, 0.0275106788, 0.0279774305, 0.0282092931, 0.0283033914", \
                        "0.0266146370, 0.0266659373, 0.0268225385, 0.0271526588, 0.0276037505, 0.0278993331, 0.0280117914", \
                        "0.0264610970, 0.0264983573, 0.0266218385, 0.0268835588, 0.0273103505, 0.0277277931, 0.0279599514", \
                        "0.0268250570, 0.0268227173, 0.0268884185, 0.0270574388, 0.0274147505, 0.0278937531, 0.0282972714");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0149763169, 0.0150526081, 0.0152630280, 0.0157146372, 0.0161780504, 0.0163427127, 0.0155281711", \
                        "0.0148700449, 0.0149633281, 0.0151922880, 0.0156451572, 0.0161256704, 0.0163031127, 0.0154633711", \
                        "0.0146507869, 0.0147568681, 0.0149870880, 0.0154248372, 0.0159168704, 0.0161285127, 0.0152527711", \
                        "0.0144899569, 0.0145914481, 0.0148087080, 0.0151415172, 0.0156508304, 0.0159413127, 0.0150475711", \
                        "0.0138884509, 0.0139492081, 0.0140980680, 0.0144661572, 0.0149677304, 0.0154391127, 0.0145165711", \
                        "0.0134157709, 0.0134605261, 0.0135766080, 0.0138158172, 0.0141595304, 0.0147551127, 0.0137173711", \
                        "0.0133684669, 0.0133824961, 0.0134372880, 0.0135569772, 0.0137374304, 0.0137075127, 0.0128389711");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0276691704, 0.0277233478, 0.0279011807, 0.0282910354, 0.0288152969, 0.0291641700, 0.0294067683", \
                        "0.0275141904, 0.0275845678, 0.0277735607, 0.0281621554, 0.0286865969, 0.0290360100, 0.0292775283", \
                        "0.0273428304, 0.0274130278, 0.0275735807, 0.0279722554, 0.0285011969, 0.0288561900, 0.0290953683", \
                        "0.0271163904, 0.0271882078, 0.0273575807, 0.0277332154, 0.0282646769, 0.0286252500, 0.0288637083", \
                        "0.0269137104, 0.0269713078, 0.0271322207, 0.0274776154, 0.0279853169, 0.0283833300, 0.0286399683", \
                        "0.0267081504, 0.0267428878, 0.0268814807, 0.0271908754, 0.0276766169, 0.0281547300, 0.0284981283", \
                        "0.0268001304, 0.0268022878, 0.0268892207, 0.0271122154, 0.0275264969, 0.0280483500, 0.0285231483");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0139889623, 0.0140661175, 0.0142770775, 0.0147265268, 0.0152196404, 0.0154973438, 0.0147565931", \
                        "0.0137049043, 0.0137966575, 0.0140288575, 0.0144739868, 0.0149735804, 0.0152579438, 0.0144991931", \
                        "0.0134714083, 0.0135772015, 0.0138045775, 0.0142345868, 0.0147347204, 0.0150311438, 0.0142417931", \
                        "0.0133404223, 0.0134414095, 0.0136524775, 0.0139928468, 0.0145199804, 0.0148673438, 0.0140455931", \
                        "0.0129162163, 0.0130019395, 0.0131713375, 0.0135702068, 0.0140825804, 0.0145631438, 0.0136567931", \
                        "0.0126625603, 0.0127101955, 0.0128354575, 0.0131128268, 0.0135103604, 0.0140789438, 0.0130123931", \
                        "0.0126771943, 0.0127031935, 0.0127722775, 0.0129153668, 0.0131172404, 0.0131915438, 0.0122113931");
                }
                related_pin : "B";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0174045624, 0.0174864238, 0.0176587307, 0.0178886554, 0.0180743369, 0.0181546500, 0.0182561283", \
                        "0.0173261184, 0.0174175918, 0.0175894127, 0.0178326754, 0.0180181769, 0.0180959700, 0.0181947483", \
                        "0.0171044664, 0.0172062538, 0.0173791727, 0.0176271694, 0.0178201769, 0.0179031900, 0.0180030483", \
                        "0.0168632124, 0.0169287658, 0.0170778347, 0.0173216734, 0.0175512029, 0.0176599380, 0.0177722883", \
                        "0.0166072344, 0.0166559218, 0.0167845427, 0.0170197594, 0.0172950449, 0.0174817920, 0.0176346783", \
                        "0.0166811964, 0.0167069158, 0.0168013727, 0.0169975474, 0.0172713389, 0.0175213380, 0.0177338763", \
                        "0.0174809544, 0.0174721858, 0.0175074407, 0.0176173774, 0.0178450169, 0.0181134300, 0.0183785283");
                }
                related_pin : "RESET_B";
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
                    values("0.3440211000, 0.3516003000, 0.3683471000, 0.4023788000, 0.4678237000, 0.6018638000, 0.9162705000", \
                        "0.3467020000, 0.3543059000, 0.3711729000, 0.4051240000, 0.4706460000, 0.6047222000, 0.9190918000", \
                        "0.3548250000, 0.3622913000, 0.3789796000, 0.4128560000, 0.4784287000, 0.6125597000, 0.9269391000", \
                        "0.3777951000, 0.3852463000, 0.4018383000, 0.4355881000, 0.5010986000, 0.6352470000, 0.9496464000", \
                        "0.4414837000, 0.4489233000, 0.4654749000, 0.4990931000, 0.5644492000, 0.6986261000, 1.0130220000", \
                        "0.5973442000, 0.6049540000, 0.6214519000, 0.6550255000, 0.7203193000, 0.8546806000, 1.1692460000", \
                        "0.9005959000, 0.9094132000, 0.9289302000, 0.9667317000, 1.0362150000, 1.1739850000, 1.4901480000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.1622834000, 0.1702842000, 0.1894055000, 0.2340331000, 0.3416037000, 0.6138818000, 1.3196260000", \
                        "0.1674085000, 0.1753767000, 0.1944225000, 0.2390949000, 0.3467319000, 0.6190239000, 1.3247180000", \
                        "0.1776732000, 0.1856097000, 0.2046657000, 0.2493749000, 0.3570081000, 0.6294386000, 1.3350710000", \
                        "0.1987849000, 0.2067208000, 0.2256627000, 0.2700789000, 0.3775746000, 0.6503631000, 1.3562390000", \
                        "0.2407836000, 0.2488668000, 0.2680387000, 0.3125602000, 0.4201421000, 0.6934658000, 1.3999660000", \
                        "0.3071330000, 0.3156493000, 0.3355278000, 0.3808385000, 0.4887915000, 0.7628237000, 1.4698060000", \
                        "0.3784496000, 0.3884612000, 0.4109155000, 0.4588276000, 0.5676917000, 0.8410438000, 1.5492980000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0618959500, 0.0656358400, 0.0753523100, 0.0986807600, 0.1544839000, 0.2983137000, 0.6905713000", \
                        "0.0614108600, 0.0655371800, 0.0755012800, 0.0985613300, 0.1544390000, 0.2982370000, 0.6904511000", \
                        "0.0616692400, 0.0654537400, 0.0755235700, 0.0985629700, 0.1543657000, 0.2981937000, 0.6904198000", \
                        "0.0610631500, 0.0652772200, 0.0751219400, 0.0984569800, 0.1544012000, 0.2982049000, 0.6904454000", \
                        "0.0615163900, 0.0653119400, 0.0751269300, 0.0985037100, 0.1543724000, 0.2983871000, 0.6906581000", \
                        "0.0627506100, 0.0665916300, 0.0769042100, 0.0995082500, 0.1548847000, 0.2987574000, 0.6907551000", \
                        "0.0825802600, 0.0859071300, 0.0957333500, 0.1162602000, 0.1672940000, 0.3061697000, 0.6942040000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0542898800, 0.0616489400, 0.0818358000, 0.1357240000, 0.2806155000, 0.6655361000, 1.6710680000", \
                        "0.0539672200, 0.0616251800, 0.0820212700, 0.1358312000, 0.2806479000, 0.6654933000, 1.6708580000", \
                        "0.0540275000, 0.0618997200, 0.0821542500, 0.1358374000, 0.2806906000, 0.6655378000, 1.6709830000", \
                        "0.0544754800, 0.0623024300, 0.0824061700, 0.1357993000, 0.2807193000, 0.6656064000, 1.6708030000", \
                        "0.0561936100, 0.0636595200, 0.0838859800, 0.1371532000, 0.2809466000, 0.6662137000, 1.6712750000", \
                        "0.0618712900, 0.0694017200, 0.0883345600, 0.1398453000, 0.2830801000, 0.6662086000, 1.6716500000", \
                        "0.0762944700, 0.0832866100, 0.1009322000, 0.1490570000, 0.2859810000, 0.6671281000, 1.6777730000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.3513881000, 0.3589111000, 0.3755305000, 0.4094874000, 0.4749677000, 0.6091868000, 0.9237248000", \
                        "0.3552030000, 0.3626496000, 0.3794690000, 0.4133022000, 0.4788372000, 0.6130865000, 0.9276270000", \
                        "0.3651689000, 0.3726572000, 0.3892558000, 0.4230575000, 0.4886392000, 0.6229365000, 0.9374884000", \
                        "0.3884779000, 0.3959197000, 0.4125399000, 0.4462685000, 0.5118444000, 0.6461467000, 0.9607134000", \
                        "0.4446376000, 0.4520971000, 0.4686424000, 0.5022884000, 0.5677415000, 0.7020733000, 1.0166610000", \
                        "0.5763444000, 0.5837644000, 0.6004575000, 0.6343766000, 0.6999084000, 0.8344202000, 1.1491450000", \
                        "0.8307851000, 0.8392801000, 0.8579211000, 0.8954680000, 0.9656725000, 1.1046480000, 1.4216650000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.1611070000, 0.1690727000, 0.1881687000, 0.2327983000, 0.3404472000, 0.6131496000, 1.3193970000", \
                        "0.1655777000, 0.1735811000, 0.1926114000, 0.2372501000, 0.3449544000, 0.6176517000, 1.3237700000", \
                        "0.1741109000, 0.1820770000, 0.2011199000, 0.2457966000, 0.3534417000, 0.6262357000, 1.3323650000", \
                        "0.1915613000, 0.1995332000, 0.2185079000, 0.2629460000, 0.3704711000, 0.6434817000, 1.3497440000", \
                        "0.2244353000, 0.2324907000, 0.2517376000, 0.2964606000, 0.4041590000, 0.6775133000, 1.3841800000", \
                        "0.2766807000, 0.2852563000, 0.3053641000, 0.3510947000, 0.4594513000, 0.7335345000, 1.4405720000", \
                        "0.3342345000, 0.3441998000, 0.3666398000, 0.4150865000, 0.5248277000, 0.7986996000, 1.5070140000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0619445100, 0.0657288900, 0.0754137700, 0.0986778000, 0.1543634000, 0.2981463000, 0.6904138000", \
                        "0.0612220000, 0.0657430900, 0.0755570500, 0.0986749800, 0.1543549000, 0.2981328000, 0.6904020000", \
                        "0.0614853900, 0.0657459800, 0.0752486800, 0.0986233500, 0.1542879000, 0.2981241000, 0.6904339000", \
                        "0.0611957800, 0.0651687600, 0.0751531900, 0.0984033400, 0.1543545000, 0.2981514000, 0.6903939000", \
                        "0.0614182300, 0.0653326600, 0.0752884700, 0.0984871700, 0.1543717000, 0.2982604000, 0.6905360000", \
                        "0.0629547700, 0.0669029400, 0.0766652200, 0.0997947300, 0.1550250000, 0.2985970000, 0.6906655000", \
                        "0.0752739500, 0.0798415100, 0.0897693200, 0.1129781000, 0.1666217000, 0.3066893000, 0.6945747000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0542605200, 0.0616703200, 0.0819682800, 0.1357591000, 0.2806004000, 0.6655387000, 1.6711250000", \
                        "0.0539399800, 0.0616775700, 0.0820129800, 0.1358351000, 0.2806256000, 0.6655452000, 1.6708690000", \
                        "0.0541225700, 0.0619757000, 0.0821881600, 0.1359535000, 0.2806185000, 0.6654903000, 1.6711470000", \
                        "0.0545509100, 0.0622128000, 0.0825876900, 0.1358028000, 0.2808126000, 0.6655365000, 1.6712680000", \
                        "0.0559589300, 0.0639461800, 0.0839763500, 0.1370221000, 0.2808941000, 0.6659881000, 1.6709720000", \
                        "0.0614249600, 0.0688087400, 0.0885334100, 0.1405592000, 0.2834762000, 0.6662810000, 1.6719560000", \
                        "0.0744354700, 0.0813546200, 0.1003482000, 0.1490669000, 0.2868025000, 0.6679997000, 1.6776430000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.1287842000, 0.1341431000, 0.1464584000, 0.1727503000, 0.2272031000, 0.3500847000, 0.6586762000", \
                        "0.1342736000, 0.1396501000, 0.1519966000, 0.1782449000, 0.2326904000, 0.3555667000, 0.6641594000", \
                        "0.1463581000, 0.1517033000, 0.1640364000, 0.1903201000, 0.2448156000, 0.3677107000, 0.6763004000", \
                        "0.1775132000, 0.1828315000, 0.1951341000, 0.2214532000, 0.2760150000, 0.3989614000, 0.7075763000", \
                        "0.2495071000, 0.2548535000, 0.2673714000, 0.2939494000, 0.3488332000, 0.4719769000, 0.7806399000", \
                        "0.3782743000, 0.3850114000, 0.4000366000, 0.4307692000, 0.4899692000, 0.6153433000, 0.9238989000", \
                        "0.5846705000, 0.5935263000, 0.6128906000, 0.6521038000, 0.7223487000, 0.8554856000, 1.1659320000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013016700, 0.0033886700, 0.0088218400, 0.0229662000, 0.0597886000, 0.1556500000");
                    values("0.0389126200, 0.0428124900, 0.0525857100, 0.0755446300, 0.1311297000, 0.2786190000, 0.6791144000", \
                        "0.0383819100, 0.0425212100, 0.0524349300, 0.0754856500, 0.1310299000, 0.2786023000, 0.6791032000", \
                        "0.0384247200, 0.0426434900, 0.0525200000, 0.0755585700, 0.1310668000, 0.2785747000, 0.6791051000", \
                        "0.0386145000, 0.0427783200, 0.0525829900, 0.0756892900, 0.1312448000, 0.2786160000, 0.6791192000", \
                        "0.0407498400, 0.0447329000, 0.0541790600, 0.0769163300, 0.1317975000, 0.2789887000, 0.6792618000", \
                        "0.0549705700, 0.0587078600, 0.0687468200, 0.0899588000, 0.1412484000, 0.2828829000, 0.6796655000", \
                        "0.0769068100, 0.0816339300, 0.0940160900, 0.1175897000, 0.1659264000, 0.2974908000, 0.6849835000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
