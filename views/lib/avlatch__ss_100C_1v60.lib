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
    cell ("av_c2r_1") {
        leakage_power () {
            value : 0.0078114630;
            when : "!A&!B&!RESET_B";
        }
        leakage_power () {
            value : 0.0121661800;
            when : "!A&!B&RESET_B";
        }
        leakage_power () {
            value : 0.0078751230;
            when : "!A&B&!RESET_B";
        }
        leakage_power () {
            value : 0.0155146100;
            when : "!A&B&RESET_B&!X";
        }
        leakage_power () {
            value : 0.0136341500;
            when : "!A&B&RESET_B&X";
        }
        leakage_power () {
            value : 0.0169756700;
            when : "A&!B&RESET_B&!X";
        }
        leakage_power () {
            value : 0.0131206000;
            when : "A&!B&RESET_B&X";
        }
        leakage_power () {
            value : 0.0128423600;
            when : "A&B&RESET_B";
        }
        area : 12.5120000000;
        cell_footprint : "av_c2r";
        cell_leakage_power : 0.0124925195;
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
            capacitance : 0.0033686312;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0033608687;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0037779068, 0.0037790508, 0.0037713148, 0.0037946988, 0.0037755228, 0.0037704428, 0.0037764748");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0033907254, -0.0033939174, -0.0034040534, -0.0034169974, -0.0034227414, -0.0034393734, -0.0034375174");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0033686312;
        }
        pin ("B") {
            capacitance : 0.0040840812;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0040613312;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0037649534, 0.0037586921, 0.0037447667, 0.0037641801, 0.0037461374, 0.0037422334, 0.0037494281");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0036394854, -0.0036641841, -0.0036923601, -0.0037094641, -0.0037144827, -0.0037291067, -0.0037252187");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0040840812;
        }
        pin ("RESET_B") {
            capacitance : 0.0018299063;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018299063;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0022319710, 0.0022284510, 0.0022234270, 0.0022236270, 0.0022228830, 0.0022186190, 0.0022262190");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0004510010, 0.0003908866, 0.0003800922, 0.0003703722, 0.0003830634, 0.0004109714, 0.0003945794");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0012570625;
        }
        pin ("X") {
            direction : "output";
            state_function : "IQ";
            internal_node : "IQ";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0219699262, 0.0220337671, 0.0222355299, 0.0226257349, 0.0229463510, 0.0230651319, 0.0222364595", \
                        "0.0218828862, 0.0219611271, 0.0221638499, 0.0225594949, 0.0228863510, 0.0230043319, 0.0221724595", \
                        "0.0216692862, 0.0217414471, 0.0219308899, 0.0223319749, 0.0226775510, 0.0227953719, 0.0219564595", \
                        "0.0213536062, 0.0214206471, 0.0216030499, 0.0219766149, 0.0223401110, 0.0224614519, 0.0216119795", \
                        "0.0210961662, 0.0211504071, 0.0213140899, 0.0216351749, 0.0220199510, 0.0222331319, 0.0213922995", \
                        "0.0209894462, 0.0210171271, 0.0211283299, 0.0213690949, 0.0217778710, 0.0221779319, 0.0214670195", \
                        "0.0218713662, 0.0218574471, 0.0219012899, 0.0220223749, 0.0223281110, 0.0227920119, 0.0222468595");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0119971751, 0.0120870343, 0.0122695205, 0.0126756388, 0.0129402166, 0.0129054826, 0.0122143038", \
                        "0.0120061351, 0.0120796103, 0.0122759205, 0.0126913188, 0.0129709366, 0.0129326826, 0.0122255038", \
                        "0.0118595751, 0.0119430823, 0.0121653605, 0.0125789988, 0.0128819766, 0.0128510826, 0.0121119038", \
                        "0.0117057031, 0.0117826983, 0.0119732005, 0.0123903588, 0.0126770166, 0.0127278826, 0.0119647038", \
                        "0.0111642151, 0.0111906983, 0.0113400805, 0.0115865188, 0.0121874166, 0.0122878826, 0.0115231038", \
                        "0.0107743431, 0.0108122343, 0.0108909605, 0.0110676388, 0.0112283766, 0.0121054826, 0.0109583038", \
                        "0.0110127751, 0.0109938023, 0.0110072805, 0.0110917988, 0.0110824566, 0.0111150826, 0.0112447038");
                }
                related_pin : "A";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0219157224, 0.0219813164, 0.0221801785, 0.0225864396, 0.0230034409, 0.0232710914, 0.0216512242", \
                        "0.0217832424, 0.0218608364, 0.0220577785, 0.0224667596, 0.0228872809, 0.0231549314, 0.0215334642", \
                        "0.0216029224, 0.0216779564, 0.0218691385, 0.0222825996, 0.0227140009, 0.0229818114, 0.0213573042", \
                        "0.0213949224, 0.0214611564, 0.0216464185, 0.0220361996, 0.0224828009, 0.0227523714, 0.0211259442", \
                        "0.0212130024, 0.0212627564, 0.0214329785, 0.0217867596, 0.0222314409, 0.0225646914, 0.0209582642", \
                        "0.0210054824, 0.0210389164, 0.0211665785, 0.0214496396, 0.0218970409, 0.0223648514, 0.0208763442", \
                        "0.0214946024, 0.0215045164, 0.0215676985, 0.0217305996, 0.0220791209, 0.0225995714, 0.0212534642");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0114002351, 0.0114911983, 0.0116661326, 0.0120730509, 0.0123942677, 0.0124539031, 0.0118315497", \
                        "0.0112029391, 0.0112752783, 0.0114634126, 0.0118778509, 0.0122057877, 0.0122635031, 0.0116331497", \
                        "0.0109759471, 0.0110614223, 0.0112864526, 0.0116962509, 0.0120289877, 0.0120891031, 0.0114395497", \
                        "0.0108497711, 0.0109272623, 0.0111214926, 0.0115365709, 0.0118537877, 0.0119611031, 0.0112971497", \
                        "0.0105557551, 0.0106011663, 0.0107058126, 0.0109957709, 0.0116008277, 0.0116859031, 0.0109915497", \
                        "0.0102676111, 0.0103066223, 0.0103970126, 0.0105992909, 0.0108449877, 0.0116667031, 0.0105275497", \
                        "0.0104621871, 0.0104601583, 0.0105026126, 0.0105908109, 0.0106097877, 0.0106507031, 0.0107819497");
                }
                related_pin : "B";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0136130024, 0.0136913484, 0.0138598105, 0.0140635596, 0.0141848649, 0.0142859394, 0.0125674962", \
                        "0.0135814024, 0.0136661964, 0.0138473145, 0.0140560716, 0.0141755849, 0.0142731074, 0.0125532882", \
                        "0.0134156104, 0.0134980204, 0.0136589625, 0.0138886796, 0.0140116169, 0.0141094274, 0.0123903602", \
                        "0.0131821384, 0.0132408844, 0.0133900185, 0.0136126796, 0.0137858569, 0.0139059554, 0.0121998642", \
                        "0.0129246504, 0.0129735564, 0.0131056505, 0.0133263276, 0.0135631049, 0.0137638434, 0.0120994162", \
                        "0.0131377384, 0.0131510604, 0.0132270425, 0.0133943436, 0.0136431849, 0.0139093314, 0.0123181522", \
                        "0.0145557064, 0.0145275084, 0.0145305305, 0.0145656396, 0.0147081449, 0.0149651234, 0.0134339762");
                }
                related_pin : "RESET_B";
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
                    values("0.5448755000, 0.5585218000, 0.5914833000, 0.6635898000, 0.8179933000, 1.1972470000, 2.2731170000", \
                        "0.5493798000, 0.5631037000, 0.5962359000, 0.6683740000, 0.8228820000, 1.2021020000, 2.2777730000", \
                        "0.5649441000, 0.5784331000, 0.6113938000, 0.6835865000, 0.8382183000, 1.2174850000, 2.2931130000", \
                        "0.6168928000, 0.6303696000, 0.6631714000, 0.7350712000, 0.8896820000, 1.2690150000, 2.3446230000", \
                        "0.7902655000, 0.8036646000, 0.8365264000, 0.9080636000, 1.0625940000, 1.4420990000, 2.5176820000", \
                        "1.2681160000, 1.2823560000, 1.3175480000, 1.3919470000, 1.5496420000, 1.9304770000, 3.0063700000", \
                        "2.1796130000, 2.1999120000, 2.2484800000, 2.3436520000, 2.5215240000, 2.9136060000, 3.9925460000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.2743489000, 0.2886972000, 0.3263722000, 0.4225735000, 0.6833505000, 1.4399520000, 3.6706010000", \
                        "0.2820438000, 0.2963738000, 0.3340971000, 0.4302819000, 0.6911631000, 1.4476790000, 3.6781680000", \
                        "0.3023585000, 0.3165380000, 0.3540521000, 0.4503478000, 0.7114817000, 1.4679370000, 3.6982210000", \
                        "0.3519683000, 0.3662114000, 0.4035837000, 0.4994217000, 0.7607000000, 1.5178780000, 3.7479890000", \
                        "0.4718269000, 0.4864722000, 0.5245037000, 0.6212697000, 0.8832054000, 1.6416640000, 3.8725410000", \
                        "0.6882293000, 0.7048793000, 0.7466620000, 0.8472039000, 1.1108690000, 1.8709900000, 4.1027740000", \
                        "0.9529916000, 0.9766115000, 1.0318010000, 1.1474760000, 1.4168320000, 2.1759780000, 4.4097710000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0923083200, 0.0992580500, 0.1198885000, 0.1746728000, 0.3255798000, 0.7867668000, 2.2030530000", \
                        "0.0914227300, 0.0989318200, 0.1199594000, 0.1744064000, 0.3254827000, 0.7865662000, 2.2027710000", \
                        "0.0912426300, 0.0990810000, 0.1196736000, 0.1742754000, 0.3254366000, 0.7865752000, 2.2027150000", \
                        "0.0907772300, 0.0984577500, 0.1192254000, 0.1742182000, 0.3257585000, 0.7866769000, 2.2027710000", \
                        "0.0918748800, 0.0994813700, 0.1201164000, 0.1746825000, 0.3259254000, 0.7872350000, 2.2030240000", \
                        "0.1063751000, 0.1141567000, 0.1340100000, 0.1850200000, 0.3320561000, 0.7893393000, 2.2049020000", \
                        "0.1624660000, 0.1723854000, 0.1952514000, 0.2439839000, 0.3743476000, 0.8097400000, 2.2137430000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0822516700, 0.0954114700, 0.1332245000, 0.2486288000, 0.6022499000, 1.6634650000, 4.8003650000", \
                        "0.0820955300, 0.0950046900, 0.1333525000, 0.2487356000, 0.6021361000, 1.6633090000, 4.7999600000", \
                        "0.0819025100, 0.0947696900, 0.1337106000, 0.2486009000, 0.6021540000, 1.6632580000, 4.8001040000", \
                        "0.0821007400, 0.0957002300, 0.1342706000, 0.2493973000, 0.6022714000, 1.6630710000, 4.8000070000", \
                        "0.0865342400, 0.0988877200, 0.1375584000, 0.2515897000, 0.6037498000, 1.6641530000, 4.8010470000", \
                        "0.1036738000, 0.1165825000, 0.1524552000, 0.2609720000, 0.6077456000, 1.6685970000, 4.8014430000", \
                        "0.1516897000, 0.1645974000, 0.1986914000, 0.2946769000, 0.6188984000, 1.6742830000, 4.8101740000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.5593097000, 0.5726814000, 0.6056868000, 0.6776661000, 0.8323327000, 1.2119180000, 2.2878040000", \
                        "0.5645696000, 0.5780117000, 0.6110510000, 0.6830188000, 0.8377461000, 1.2173120000, 2.2931000000", \
                        "0.5832118000, 0.5966562000, 0.6295500000, 0.7016678000, 0.8564874000, 1.2360970000, 2.3118530000", \
                        "0.6366333000, 0.6501184000, 0.6829099000, 0.7548689000, 0.9096664000, 1.2893190000, 2.3651040000", \
                        "0.7927749000, 0.8060793000, 0.8391416000, 0.9108082000, 1.0655350000, 1.4453140000, 2.5211380000", \
                        "1.2061580000, 1.2205840000, 1.2559010000, 1.3313530000, 1.4905080000, 1.8724220000, 2.9487200000", \
                        "2.0493520000, 2.0689120000, 2.1128260000, 2.2040190000, 2.3835480000, 2.7807930000, 3.8610160000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.2721501000, 0.2864681000, 0.3240752000, 0.4202881000, 0.6815158000, 1.4388780000, 3.6700950000", \
                        "0.2794448000, 0.2937656000, 0.3314304000, 0.4275909000, 0.6888220000, 1.4460860000, 3.6770200000", \
                        "0.2971876000, 0.3114102000, 0.3489073000, 0.4451623000, 0.7065117000, 1.4637640000, 3.6946740000", \
                        "0.3405117000, 0.3547890000, 0.3921666000, 0.4880395000, 0.7494728000, 1.5072000000, 3.7381880000", \
                        "0.4400829000, 0.4548927000, 0.4932961000, 0.5903603000, 0.8524379000, 1.6109130000, 3.8423480000", \
                        "0.6236348000, 0.6403759000, 0.6825642000, 0.7842630000, 1.0490390000, 1.8095010000, 4.0410730000", \
                        "0.8592440000, 0.8817732000, 0.9366196000, 1.0535870000, 1.3260790000, 2.0864530000, 4.3206750000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0916728400, 0.0991430200, 0.1196977000, 0.1744213000, 0.3254021000, 0.7865398000, 2.2028350000", \
                        "0.0915754200, 0.0989926800, 0.1197422000, 0.1743432000, 0.3253610000, 0.7865111000, 2.2027220000", \
                        "0.0914695800, 0.0988452000, 0.1197420000, 0.1742786000, 0.3252477000, 0.7865131000, 2.2027260000", \
                        "0.0907007100, 0.0986348900, 0.1193381000, 0.1741848000, 0.3256609000, 0.7866145000, 2.2029050000", \
                        "0.0917242800, 0.0996455700, 0.1204243000, 0.1747648000, 0.3258121000, 0.7875099000, 2.2030590000", \
                        "0.1035559000, 0.1115766000, 0.1330342000, 0.1855530000, 0.3331056000, 0.7900242000, 2.2041260000", \
                        "0.1448608000, 0.1523955000, 0.1758018000, 0.2295366000, 0.3720693000, 0.8118815000, 2.2127550000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0824549700, 0.0954270700, 0.1333930000, 0.2485773000, 0.6022099000, 1.6633890000, 4.8002870000", \
                        "0.0821996800, 0.0951130600, 0.1333916000, 0.2487554000, 0.6021012000, 1.6632410000, 4.7999570000", \
                        "0.0819876500, 0.0949323800, 0.1337621000, 0.2488331000, 0.6021806000, 1.6632390000, 4.8002180000", \
                        "0.0829474700, 0.0957950900, 0.1340924000, 0.2493900000, 0.6022466000, 1.6632230000, 4.7997240000", \
                        "0.0868503900, 0.1002667000, 0.1376012000, 0.2520053000, 0.6033133000, 1.6636870000, 4.8003710000", \
                        "0.1023264000, 0.1151569000, 0.1515604000, 0.2615672000, 0.6088231000, 1.6695290000, 4.8030280000", \
                        "0.1468669000, 0.1596329000, 0.1954059000, 0.2945550000, 0.6218948000, 1.6751830000, 4.8181080000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.2031607000, 0.2129686000, 0.2378144000, 0.2950903000, 0.4297656000, 0.7948705000, 1.8643330000", \
                        "0.2111222000, 0.2209525000, 0.2458437000, 0.3030888000, 0.4377555000, 0.8028538000, 1.8722830000", \
                        "0.2329684000, 0.2427754000, 0.2676583000, 0.3249879000, 0.4597506000, 0.8248497000, 1.8943060000", \
                        "0.3020991000, 0.3119331000, 0.3367224000, 0.3941427000, 0.5290412000, 0.8942151000, 1.9637110000", \
                        "0.4880330000, 0.4988315000, 0.5251886000, 0.5843636000, 0.7204031000, 1.0858690000, 2.1554180000", \
                        "0.8474230000, 0.8621658000, 0.8981537000, 0.9736477000, 1.1250450000, 1.4956000000, 2.5641500000", \
                        "1.4912540000, 1.5123000000, 1.5650090000, 1.6741240000, 1.8676020000, 2.2590430000, 3.3284350000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014761800, 0.0043582400, 0.0128671000, 0.0379885000, 0.1121560000, 0.3311260000");
                    values("0.0592673500, 0.0669383300, 0.0869695500, 0.1402133000, 0.2922355000, 0.7646459000, 2.1890070000", \
                        "0.0592017700, 0.0668178600, 0.0870113900, 0.1401007000, 0.2922088000, 0.7646461000, 2.1890120000", \
                        "0.0593500700, 0.0668217300, 0.0869024500, 0.1403206000, 0.2923422000, 0.7646800000, 2.1890450000", \
                        "0.0598526300, 0.0672529400, 0.0876210900, 0.1406271000, 0.2926514000, 0.7647601000, 2.1890510000", \
                        "0.0687934400, 0.0753101400, 0.0948743500, 0.1451872000, 0.2941698000, 0.7657965000, 2.1893880000", \
                        "0.1053855000, 0.1137661000, 0.1351666000, 0.1840185000, 0.3197289000, 0.7730955000, 2.1914650000", \
                        "0.1671656000, 0.1802389000, 0.2106301000, 0.2695395000, 0.3931713000, 0.8048209000, 2.1979930000");
                }
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
