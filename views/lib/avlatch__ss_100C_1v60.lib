/* avlatch__ss_100C_1v60: Liberty of the avlatch cells at ss_100C_1v60 (ss, 1.6 V, 100.0 C).
   Written by avlatch.characterize.liberty from ngspice runs of avlatch.characterize.run on the
   netlists that `signoff extract` writes, with the kit's combined sky130 models; axes and
   thresholds from the kit's sky130_fd_sc_hd__ss_100C_1v60.lib. Do not edit: `make models`. */
library ("avlatch__ss_100C_1v60") {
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
    default_max_transition : 5.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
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
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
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
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    cell ("av_c2_1") {
        leakage_power () {
            value : 0.0054503850;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0054798720;
            when : "!A&B&!X";
        }
        leakage_power () {
            value : 0.0101045200;
            when : "!A&B&X";
        }
        leakage_power () {
            value : 0.0068041570;
            when : "A&!B&!X";
        }
        leakage_power () {
            value : 0.0098756110;
            when : "A&!B&X";
        }
        leakage_power () {
            value : 0.0098599350;
            when : "A&B";
        }
        area : 10.0096000000;
        cell_footprint : "av_c2";
        cell_leakage_power : 0.0079290800;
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
            capacitance : 0.0028910813;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0028910813;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029953075, 0.0030394755, 0.0030533875, 0.0030779555, 0.0030571235, 0.0030530995, 0.0030594995");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0026123319, -0.0026844439, -0.0027177719, -0.0027292279, -0.0027343239, -0.0027464599, -0.0027438759");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0028516125;
        }
        pin ("B") {
            capacitance : 0.0033605625;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0033562312;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0031319784, 0.0031786744, 0.0031952504, 0.0032032584, 0.0032019304, 0.0031982904, 0.0032086104");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0030153725, -0.0030895565, -0.0031390525, -0.0031570525, -0.0031669165, -0.0031823405, -0.0031800525");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0033605625;
        }
        pin ("X") {
            direction : "output";
            state_function : "IQ";
            internal_node : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0166082735, 0.0166625139, 0.0168471566, 0.0171962737, 0.0174382642, 0.0174685438, 0.0168737104", \
                        "0.0164738735, 0.0165466739, 0.0167354766, 0.0170957937, 0.0173477042, 0.0173791038, 0.0167823504", \
                        "0.0162556335, 0.0163217139, 0.0164989966, 0.0168685937, 0.0171393842, 0.0171720638, 0.0165698704", \
                        "0.0159647215, 0.0160282739, 0.0161988366, 0.0165409137, 0.0168278642, 0.0168658238, 0.0162529104", \
                        "0.0157761935, 0.0158239059, 0.0159718766, 0.0162597937, 0.0165822642, 0.0167139838, 0.0161031504", \
                        "0.0155736175, 0.0155945459, 0.0156930606, 0.0159074577, 0.0162661042, 0.0165856638, 0.0160919504", \
                        "0.0159303215, 0.0159145779, 0.0159301806, 0.0160197937, 0.0162816242, 0.0166719038, 0.0163413904");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0092902203, 0.0094011356, 0.0096404540, 0.0098721729, 0.0099068335, 0.0097806039, 0.0091341918", \
                        "0.0092868603, 0.0093955196, 0.0096471740, 0.0099011329, 0.0099455535, 0.0097998039, 0.0091357918", \
                        "0.0092480603, 0.0093501116, 0.0095300540, 0.0098219329, 0.0099127535, 0.0097646039, 0.0090685918", \
                        "0.0089713563, 0.0090343676, 0.0091910140, 0.0095486529, 0.0097085935, 0.0096590039, 0.0089389918", \
                        "0.0085060603, 0.0085608796, 0.0086383740, 0.0088116929, 0.0093329135, 0.0093150039, 0.0086029918", \
                        "0.0082127803, 0.0082395676, 0.0083039740, 0.0084236929, 0.0085509935, 0.0093502039, 0.0081453918", \
                        "0.0085426203, 0.0085319996, 0.0085111740, 0.0085454529, 0.0084663535, 0.0084238039, 0.0084701918");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0161302867, 0.0161883602, 0.0163724983, 0.0167467595, 0.0171150609, 0.0173576874, 0.0156377193", \
                        "0.0160512467, 0.0161242002, 0.0163091383, 0.0166872395, 0.0170595409, 0.0173023274, 0.0155820393", \
                        "0.0159165267, 0.0159856402, 0.0161656183, 0.0165481995, 0.0169296209, 0.0171730474, 0.0154513193", \
                        "0.0157920467, 0.0158547602, 0.0160236983, 0.0163833995, 0.0167725009, 0.0170165674, 0.0152946793", \
                        "0.0156791347, 0.0157283602, 0.0158844983, 0.0162102795, 0.0166072209, 0.0169074474, 0.0152037993", \
                        "0.0154916947, 0.0155209042, 0.0156356503, 0.0158976395, 0.0163019409, 0.0167178474, 0.0151170793", \
                        "0.0156248947, 0.0156194802, 0.0156657303, 0.0158075595, 0.0161155409, 0.0165818474, 0.0151082793");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0084129732, 0.0085232485, 0.0087610793, 0.0090657590, 0.0092644192, 0.0092675589, 0.0086979584", \
                        "0.0082786852, 0.0083849605, 0.0086335593, 0.0089508790, 0.0091516192, 0.0091459589, 0.0085667584", \
                        "0.0081854692, 0.0082860805, 0.0084745193, 0.0088198390, 0.0090303392, 0.0090291589, 0.0084339584", \
                        "0.0079682212, 0.0080451205, 0.0082367593, 0.0086347190, 0.0088480992, 0.0088995589, 0.0082963584", \
                        "0.0076832292, 0.0077550405, 0.0078610793, 0.0080540790, 0.0086039392, 0.0086131589, 0.0080019584", \
                        "0.0074374852, 0.0074728325, 0.0075410793, 0.0076875190, 0.0078538592, 0.0086515589, 0.0075107584", \
                        "0.0075951012, 0.0075759685, 0.0075842793, 0.0076457590, 0.0076026592, 0.0075779589, 0.0076483584");
                }
                related_pin : "B";
            }
            max_capacitance : 0.3311260000;
            max_transition : 5.0000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.5242801000, 0.5383270000, 0.5718808000, 0.6442816000, 0.7981745000, 1.1757340000, 2.2488250000", \
                        "0.5274457000, 0.5415942000, 0.5753976000, 0.6479521000, 0.8020460000, 1.1796410000, 2.2526110000", \
                        "0.5416398000, 0.5555075000, 0.5890049000, 0.6615635000, 0.8157940000, 1.1934460000, 2.2664250000", \
                        "0.5945915000, 0.6083764000, 0.6416476000, 0.7137396000, 0.8678948000, 1.2455790000, 2.3185140000", \
                        "0.7782450000, 0.7920263000, 0.8251335000, 0.8968579000, 1.0510230000, 1.4288930000, 2.5017650000", \
                        "1.2792270000, 1.2945290000, 1.3303900000, 1.4060030000, 1.5642300000, 1.9437490000, 3.0169540000", \
                        "2.2545800000, 2.2764010000, 2.3270760000, 2.4260730000, 2.6071970000, 2.9996040000, 4.0766810000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.1945979000, 0.2073217000, 0.2414642000, 0.3324462000, 0.5897760000, 1.3454360000, 3.5758880000", \
                        "0.2021926000, 0.2149584000, 0.2491232000, 0.3403149000, 0.5977031000, 1.3531690000, 3.5834050000", \
                        "0.2224309000, 0.2351359000, 0.2692115000, 0.3603799000, 0.6182498000, 1.3736850000, 3.6037950000", \
                        "0.2798244000, 0.2923548000, 0.3260835000, 0.4171966000, 0.6760269000, 1.4322340000, 3.6623080000", \
                        "0.4114019000, 0.4244430000, 0.4590032000, 0.5510329000, 0.8105317000, 1.5680310000, 3.7986960000", \
                        "0.6224217000, 0.6378642000, 0.6757486000, 0.7694899000, 1.0287810000, 1.7875810000, 4.0184380000", \
                        "0.8751814000, 0.8985502000, 0.9516722000, 1.0598240000, 1.3191800000, 2.0751620000, 4.3072630000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0939724000, 0.1007989000, 0.1216957000, 0.1762969000, 0.3270661000, 0.7866421000, 2.2021090000", \
                        "0.0932718900, 0.1004255000, 0.1217229000, 0.1764534000, 0.3271189000, 0.7865247000, 2.2019000000", \
                        "0.0933278600, 0.1006563000, 0.1215030000, 0.1760839000, 0.3270270000, 0.7865069000, 2.2018440000", \
                        "0.0924626700, 0.1003736000, 0.1210609000, 0.1760546000, 0.3271583000, 0.7865701000, 2.2020030000", \
                        "0.0939915600, 0.1011769000, 0.1218985000, 0.1767587000, 0.3276093000, 0.7874595000, 2.2021970000", \
                        "0.1115844000, 0.1184714000, 0.1375149000, 0.1889010000, 0.3343030000, 0.7893959000, 2.2031970000", \
                        "0.1771405000, 0.1870901000, 0.2096117000, 0.2567829000, 0.3833596000, 0.8126606000, 2.2132000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0691313500, 0.0816518900, 0.1205158000, 0.2383620000, 0.5963900000, 1.6586880000, 4.7957020000", \
                        "0.0687022600, 0.0816636800, 0.1205238000, 0.2384760000, 0.5963260000, 1.6586300000, 4.7953890000", \
                        "0.0688936000, 0.0822787100, 0.1202888000, 0.2385529000, 0.5963092000, 1.6585760000, 4.7955890000", \
                        "0.0690622600, 0.0825082700, 0.1211185000, 0.2393245000, 0.5963180000, 1.6585680000, 4.7954670000", \
                        "0.0754774700, 0.0877181300, 0.1247162000, 0.2415488000, 0.5986515000, 1.6585640000, 4.7965420000", \
                        "0.0980378700, 0.1081761000, 0.1411622000, 0.2488119000, 0.6012617000, 1.6676010000, 4.7973770000", \
                        "0.1525001000, 0.1648207000, 0.1956113000, 0.2847800000, 0.6095129000, 1.6694350000, 4.8135840000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.5286739000, 0.5424111000, 0.5757171000, 0.6479019000, 0.8021252000, 1.1801090000, 2.2532580000", \
                        "0.5337176000, 0.5474868000, 0.5809536000, 0.6531813000, 0.8075033000, 1.1855100000, 2.2586210000", \
                        "0.5527900000, 0.5665568000, 0.5999219000, 0.6722745000, 0.8267252000, 1.2047920000, 2.2779090000", \
                        "0.6093846000, 0.6231542000, 0.6563766000, 0.7285001000, 0.8828769000, 1.2609570000, 2.3340890000", \
                        "0.7748787000, 0.7885046000, 0.8217530000, 0.8936072000, 1.0480110000, 1.4262390000, 2.4993900000", \
                        "1.2061140000, 1.2211870000, 1.2570560000, 1.3334370000, 1.4929900000, 1.8735390000, 2.9472130000", \
                        "2.1077360000, 2.1278630000, 2.1730180000, 2.2663890000, 2.4480300000, 2.8455570000, 3.9230340000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.1983496000, 0.2110401000, 0.2452811000, 0.3367935000, 0.5953629000, 1.3519750000, 3.5827560000", \
                        "0.2062245000, 0.2189990000, 0.2532314000, 0.3448295000, 0.6034019000, 1.3598770000, 3.5906810000", \
                        "0.2254385000, 0.2381348000, 0.2722753000, 0.3637686000, 0.6225050000, 1.3790750000, 3.6097990000", \
                        "0.2762793000, 0.2888585000, 0.3228118000, 0.4143457000, 0.6734975000, 1.4305360000, 3.6612240000", \
                        "0.3962372000, 0.4094206000, 0.4442986000, 0.5365430000, 0.7963949000, 1.5541480000, 3.7855890000", \
                        "0.6102222000, 0.6254422000, 0.6637130000, 0.7588316000, 1.0192140000, 1.7780140000, 4.0094330000", \
                        "0.8985269000, 0.9208668000, 0.9721715000, 1.0804990000, 1.3434710000, 2.1010860000, 4.3334840000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0937484800, 0.1009783000, 0.1214963000, 0.1763524000, 0.3268531000, 0.7864330000, 2.2019380000", \
                        "0.0932780800, 0.1007362000, 0.1215418000, 0.1763519000, 0.3268720000, 0.7863490000, 2.2018600000", \
                        "0.0932005300, 0.1007842000, 0.1214621000, 0.1761796000, 0.3268069000, 0.7863929000, 2.2019080000", \
                        "0.0925115700, 0.1001616000, 0.1210968000, 0.1759139000, 0.3270169000, 0.7864839000, 2.2021310000", \
                        "0.0932029400, 0.1013271000, 0.1220212000, 0.1765726000, 0.3274162000, 0.7873822000, 2.2023500000", \
                        "0.1072876000, 0.1142102000, 0.1354168000, 0.1885393000, 0.3354935000, 0.7901826000, 2.2040880000", \
                        "0.1530021000, 0.1607647000, 0.1838725000, 0.2371161000, 0.3784390000, 0.8146756000, 2.2119020000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0689976600, 0.0817507000, 0.1205542000, 0.2384171000, 0.5963704000, 1.6586450000, 4.7956930000", \
                        "0.0689672300, 0.0816441600, 0.1204635000, 0.2384510000, 0.5962641000, 1.6585900000, 4.7953910000", \
                        "0.0690126500, 0.0822461600, 0.1205157000, 0.2386126000, 0.5962696000, 1.6585480000, 4.7955550000", \
                        "0.0694843900, 0.0821019600, 0.1207376000, 0.2390552000, 0.5962676000, 1.6584710000, 4.7953320000", \
                        "0.0749192700, 0.0875627900, 0.1251986000, 0.2409173000, 0.5989046000, 1.6586030000, 4.7964210000", \
                        "0.0924565500, 0.1038276000, 0.1389682000, 0.2489864000, 0.6016096000, 1.6664140000, 4.7975340000", \
                        "0.1398337000, 0.1514270000, 0.1844671000, 0.2796678000, 0.6094334000, 1.6700800000, 4.8120730000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
