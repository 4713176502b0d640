/*
 * zoset_tt_025C_1v80: NLDM timing and leakage of the zs cells
 * Generator: zoset liberty --corner tt --temp 25C --cells zs_inv_1,zs_inv_2,zs_inv_4,zs_inv_8 --out build/lib/zoset_tt_025C_1v80.lib
 * Simulator: ngspice-45, sky130 models, corner tt, 1.8 V, 25 C
 * Input: a straight ramp whose 20% to 80% time is the table's transition
 * Grid: refined until every cell centre is within 5% or 2 ps of ngspice
 * Area: gate and diffusion area of the devices in the netlist, since the cells have no layout
 * Internal power is not characterised
 */
library ("zoset_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("nldm_zs_inv_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
        index_2 ("0.0005, 0.00091758, 0.00133516, 0.00245024, 0.00356533, 0.00654297, 0.00952061, 0.0174719, 0.0254232, 0.0466557, 0.0678882, 0.181284");
    }
    lu_table_template ("nldm_zs_inv_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
        index_2 ("0.0005, 0.00147641, 0.002918, 0.00435958, 0.00861634, 0.0128731, 0.0254425, 0.0380118, 0.0751269, 0.112242, 0.331431");
    }
    lu_table_template ("nldm_zs_inv_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
        index_2 ("0.0005, 0.00161275, 0.00340734, 0.00520193, 0.0109904, 0.0167788, 0.0354495, 0.0541202, 0.114343, 0.174565, 0.368812, 0.563059");
    }
    lu_table_template ("nldm_zs_inv_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
        index_2 ("0.0005, 0.00178511, 0.00637323, 0.0145635, 0.0227538, 0.0519949, 0.081236, 0.185633, 0.29003, 0.66275, 1.03547");
    }
    cell ("zs_inv_1") {
        area : 1.2045;
        cell_leakage_power : 0.25231;
        leakage_power () {
            when : "!A";
            value : 0.000208269;
        }
        leakage_power () {
            when : "A";
            value : 0.504412;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.00214258;
            rise_capacitance : 0.00214268;
            fall_capacitance : 0.00214248;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.181284;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("nldm_zs_inv_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091758, 0.00133516, 0.00245024, 0.00356533, 0.00654297, 0.00952061, 0.0174719, 0.0254232, 0.0466557, 0.0678882, 0.181284");
                    values ("0.0164734, 0.0190526, 0.0215791, 0.0281482, 0.0345595, 0.0513382, 0.0679136, 0.111883, 0.15572, 0.272617, 0.389443, 1.01333", \
                            "0.0213998, 0.0238319, 0.0262631, 0.0327189, 0.0391127, 0.0559603, 0.0726181, 0.116732, 0.160646, 0.277646, 0.394528, 1.01838", \
                            "0.0303201, 0.0339654, 0.0372013, 0.0445547, 0.0507565, 0.0673843, 0.0839958, 0.12816, 0.172147, 0.289274, 0.406226, 1.03026", \
                            "0.0421097, 0.0478057, 0.0528779, 0.0644015, 0.0740333, 0.0947484, 0.111584, 0.155366, 0.199245, 0.316352, 0.433343, 1.05753", \
                            "0.0582867, 0.0665805, 0.0741172, 0.0916544, 0.106597, 0.139021, 0.165077, 0.219382, 0.263496, 0.379877, 0.49661, 1.12057", \
                            "0.0718796, 0.0819302, 0.0911305, 0.112837, 0.131677, 0.173414, 0.207432, 0.278578, 0.334437, 0.454349, 0.570513, 1.19362", \
                            "0.0833573, 0.094715, 0.105137, 0.129843, 0.151462, 0.200044, 0.240231, 0.325127, 0.391958, 0.529368, 0.645176, 1.26706", \
                            "0.106008, 0.119594, 0.132109, 0.161908, 0.188147, 0.247919, 0.298396, 0.407598, 0.49489, 0.674781, 0.814794, 1.43757", \
                            "0.125968, 0.141169, 0.155235, 0.188861, 0.21856, 0.286513, 0.344379, 0.471526, 0.574783, 0.789605, 0.957018, 1.6095");
                }
                rise_transition ("nldm_zs_inv_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091758, 0.00133516, 0.00245024, 0.00356533, 0.00654297, 0.00952061, 0.0174719, 0.0254232, 0.0466557, 0.0678882, 0.181284");
                    values ("0.012765, 0.0161773, 0.0195901, 0.0287027, 0.0378135, 0.0621364, 0.0864562, 0.151393, 0.216327, 0.389721, 0.563113, 1.48914", \
                            "0.0138708, 0.0167568, 0.0198197, 0.0287029, 0.0378133, 0.0621365, 0.0864562, 0.151393, 0.216328, 0.389721, 0.563113, 1.48914", \
                            "0.0217342, 0.0241765, 0.0262572, 0.0328485, 0.0403179, 0.0624894, 0.0864561, 0.151393, 0.216328, 0.389721, 0.563113, 1.48914", \
                            "0.0344528, 0.0385475, 0.0421578, 0.050349, 0.0573183, 0.0740687, 0.0935464, 0.15243, 0.216328, 0.389721, 0.563113, 1.48914", \
                            "0.0549621, 0.0614283, 0.0672107, 0.080285, 0.091074, 0.113954, 0.132452, 0.178329, 0.231245, 0.391026, 0.563113, 1.48914", \
                            "0.0737074, 0.0816709, 0.0889726, 0.105993, 0.120369, 0.150921, 0.174983, 0.225265, 0.270044, 0.41055, 0.568906, 1.48914", \
                            "0.0907998, 0.0996895, 0.107948, 0.127611, 0.144626, 0.18154, 0.210762, 0.270577, 0.317991, 0.444196, 0.590073, 1.48914", \
                            "0.127834, 0.138006, 0.147622, 0.171073, 0.192018, 0.239418, 0.278257, 0.358231, 0.419764, 0.547404, 0.671807, 1.49473", \
                            "0.163539, 0.174415, 0.184842, 0.21066, 0.234085, 0.288394, 0.334205, 0.430847, 0.505553, 0.656497, 0.777072, 1.53209");
                }
                cell_fall ("nldm_zs_inv_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091758, 0.00133516, 0.00245024, 0.00356533, 0.00654297, 0.00952061, 0.0174719, 0.0254232, 0.0466557, 0.0678882, 0.181284");
                    values ("0.0122153, 0.0137147, 0.0151749, 0.018961, 0.0226598, 0.0323755, 0.0420059, 0.0676122, 0.0931708, 0.161363, 0.229527, 0.593569", \
                            "0.0164737, 0.0182543, 0.019807, 0.0236154, 0.0273502, 0.037143, 0.0468206, 0.0724896, 0.0980779, 0.166311, 0.234503, 0.598527", \
                            "0.0221377, 0.0249541, 0.0274631, 0.0331765, 0.0379708, 0.0483965, 0.0580886, 0.0838083, 0.10943, 0.177709, 0.245926, 0.610055", \
                            "0.0284456, 0.0328173, 0.0367294, 0.045682, 0.0532154, 0.0694776, 0.0825725, 0.110272, 0.135843, 0.204098, 0.272317, 0.636488", \
                            "0.0337803, 0.0404044, 0.046345, 0.0600102, 0.0715992, 0.0968448, 0.117279, 0.160094, 0.19389, 0.265541, 0.333564, 0.697501", \
                            "0.0346956, 0.0431451, 0.0507324, 0.0682142, 0.0830714, 0.11558, 0.14206, 0.197847, 0.241935, 0.333049, 0.404824, 0.768071", \
                            "0.0331985, 0.0430803, 0.0519716, 0.0724976, 0.0899704, 0.128274, 0.159564, 0.225795, 0.278324, 0.386907, 0.471938, 0.838906", \
                            "0.0253683, 0.0377519, 0.048952, 0.0749423, 0.0971623, 0.146047, 0.18611, 0.271346, 0.339408, 0.480779, 0.591503, 1.00316", \
                            "0.014419, 0.028661, 0.041611, 0.071822, 0.097767, 0.155058, 0.202137, 0.302545, 0.382994, 0.550896, 0.68279, 1.1657");
                }
                fall_transition ("nldm_zs_inv_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00091758, 0.00133516, 0.00245024, 0.00356533, 0.00654297, 0.00952061, 0.0174719, 0.0254232, 0.0466557, 0.0678882, 0.181284");
                    values ("0.00651899, 0.00827528, 0.0100351, 0.0147391, 0.0194466, 0.0320213, 0.0445981, 0.0781841, 0.111771, 0.20146, 0.291148, 0.770147", \
                            "0.0083667, 0.00964751, 0.0110488, 0.0151434, 0.0195415, 0.0320217, 0.0445982, 0.0781842, 0.111771, 0.20146, 0.291149, 0.770149", \
                            "0.0138496, 0.0156784, 0.0173157, 0.0211154, 0.0243676, 0.0343324, 0.045529, 0.0781843, 0.111771, 0.20146, 0.291149, 0.770149", \
                            "0.0234343, 0.0262304, 0.0287151, 0.0343698, 0.0391354, 0.0496058, 0.0583256, 0.0843349, 0.114088, 0.20146, 0.29115, 0.770149", \
                            "0.0409891, 0.0451187, 0.0488104, 0.0572935, 0.0644937, 0.0802034, 0.092983, 0.12028, 0.143142, 0.214001, 0.294918, 0.770151", \
                            "0.0586952, 0.0638663, 0.0684989, 0.0791591, 0.088238, 0.108227, 0.124606, 0.159362, 0.18727, 0.249645, 0.319254, 0.770151", \
                            "0.075196, 0.0811711, 0.0865459, 0.0989402, 0.109499, 0.132784, 0.151977, 0.192927, 0.225696, 0.294968, 0.356289, 0.774327", \
                            "0.111082, 0.118361, 0.125007, 0.140507, 0.153779, 0.183045, 0.207198, 0.25922, 0.301189, 0.389251, 0.459573, 0.820716", \
                            "0.145636, 0.153702, 0.161212, 0.179012, 0.194408, 0.228485, 0.256595, 0.317184, 0.366376, 0.470112, 0.552538, 0.897609");
                }
            }
        }
    }
    cell ("zs_inv_2") {
        area : 2.409;
        cell_leakage_power : 0.504618;
        leakage_power () {
            when : "!A";
            value : 0.000416539;
        }
        leakage_power () {
            when : "A";
            value : 1.00882;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.00428509;
            rise_capacitance : 0.00428535;
            fall_capacitance : 0.00428482;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.331431;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("nldm_zs_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00147641, 0.002918, 0.00435958, 0.00861634, 0.0128731, 0.0254425, 0.0380118, 0.0751269, 0.112242, 0.331431");
                    values ("0.0148983, 0.0179519, 0.0223199, 0.0265732, 0.0387792, 0.0507431, 0.0856421, 0.120345, 0.22257, 0.324694, 0.927724", \
                            "0.0199472, 0.0227867, 0.026983, 0.0311589, 0.043342, 0.0553623, 0.0904168, 0.125213, 0.227568, 0.329755, 0.932779", \
                            "0.0278644, 0.0324586, 0.0381001, 0.0429121, 0.0549005, 0.0667899, 0.101803, 0.136656, 0.239152, 0.341421, 0.944596", \
                            "0.0382982, 0.0454475, 0.0542871, 0.0618183, 0.0797533, 0.0940926, 0.129178, 0.16383, 0.266221, 0.368516, 0.971855", \
                            "0.0463283, 0.0553178, 0.0666471, 0.0764254, 0.0999111, 0.118702, 0.161308, 0.195949, 0.297903, 0.400067, 1.00333", \
                            "0.0528451, 0.0631239, 0.0762337, 0.0876829, 0.115535, 0.137995, 0.188935, 0.22831, 0.329961, 0.431897, 1.0349", \
                            "0.065321, 0.0777327, 0.093727, 0.107882, 0.143081, 0.17208, 0.238705, 0.290238, 0.404803, 0.506074, 1.108", \
                            "0.0759626, 0.0899681, 0.108083, 0.124186, 0.164644, 0.198477, 0.277463, 0.339081, 0.47561, 0.581055, 1.18151", \
                            "0.0972073, 0.113908, 0.135653, 0.15507, 0.20424, 0.24597, 0.345938, 0.425766, 0.604515, 0.740613, 1.35228", \
                            "0.116181, 0.134796, 0.159226, 0.181133, 0.236811, 0.28429, 0.399403, 0.492921, 0.705543, 0.868372, 1.52454");
                }
                rise_transition ("nldm_zs_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00147641, 0.002918, 0.00435958, 0.00861634, 0.0128731, 0.0254425, 0.0380118, 0.0751269, 0.112242, 0.331431");
                    values ("0.0107235, 0.0147114, 0.0206022, 0.0264927, 0.0438819, 0.0612673, 0.112596, 0.163921, 0.31547, 0.467018, 1.362", \
                            "0.0122668, 0.0154912, 0.0207534, 0.0264932, 0.0438818, 0.0612673, 0.112596, 0.163921, 0.31547, 0.467018, 1.362", \
                            "0.0199095, 0.0233467, 0.0269267, 0.03115, 0.045607, 0.0616604, 0.112596, 0.163921, 0.31547, 0.467018, 1.362", \
                            "0.0316743, 0.0368592, 0.0431582, 0.048506, 0.0611824, 0.0734151, 0.116356, 0.164478, 0.31547, 0.467018, 1.362", \
                            "0.04195, 0.0488136, 0.0572058, 0.064259, 0.0808642, 0.0942514, 0.130687, 0.173169, 0.315596, 0.467018, 1.362", \
                            "0.0506814, 0.0587447, 0.0688167, 0.0773684, 0.0974229, 0.113232, 0.150021, 0.188066, 0.320319, 0.467029, 1.362", \
                            "0.0685566, 0.0783394, 0.0910279, 0.102146, 0.128879, 0.149966, 0.196927, 0.233587, 0.347394, 0.479603, 1.362", \
                            "0.085119, 0.0959555, 0.110293, 0.123119, 0.154834, 0.180379, 0.237153, 0.28038, 0.387162, 0.507369, 1.362", \
                            "0.121452, 0.13371, 0.150377, 0.165645, 0.204873, 0.237893, 0.313671, 0.371143, 0.496817, 0.60097, 1.37263", \
                            "0.156832, 0.169798, 0.187848, 0.204642, 0.248633, 0.286619, 0.376753, 0.446558, 0.597588, 0.712254, 1.41776");
                }
                cell_fall ("nldm_zs_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00147641, 0.002918, 0.00435958, 0.00861634, 0.0128731, 0.0254425, 0.0380118, 0.0751269, 0.112242, 0.331431");
                    values ("0.0112916, 0.0130763, 0.0156022, 0.0180534, 0.0250987, 0.0320301, 0.0523236, 0.0725441, 0.132164, 0.191746, 0.543576", \
                            "0.0152812, 0.0175172, 0.0202347, 0.0226998, 0.0298118, 0.0367956, 0.0571709, 0.0774293, 0.137099, 0.19671, 0.548534", \
                            "0.0202515, 0.0237882, 0.0281607, 0.0318938, 0.040827, 0.0480491, 0.0684612, 0.0887559, 0.148483, 0.208122, 0.560059", \
                            "0.0255298, 0.0310049, 0.0378197, 0.0436683, 0.0577022, 0.0689627, 0.0946204, 0.115204, 0.174875, 0.234512, 0.586491", \
                            "0.0282296, 0.0352656, 0.044043, 0.0516042, 0.06986, 0.0845803, 0.118128, 0.144164, 0.20555, 0.265094, 0.616978", \
                            "0.0293675, 0.0376568, 0.0480033, 0.0569266, 0.0785383, 0.0960424, 0.13607, 0.167135, 0.236473, 0.295848, 0.647518", \
                            "0.029076, 0.0396383, 0.0528522, 0.0642661, 0.091985, 0.114543, 0.166513, 0.207036, 0.297362, 0.366613, 0.718125", \
                            "0.0266422, 0.0389762, 0.0544578, 0.0678583, 0.100463, 0.127051, 0.188548, 0.236735, 0.3444, 0.426841, 0.789025", \
                            "0.0172038, 0.0325994, 0.0520912, 0.0690553, 0.110533, 0.144483, 0.22333, 0.28549, 0.425391, 0.532805, 0.9535", \
                            "0.005089, 0.022724, 0.045249, 0.064964, 0.113414, 0.153222, 0.245941, 0.319241, 0.485008, 0.612853, 1.11144");
                }
                fall_transition ("nldm_zs_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00147641, 0.002918, 0.00435958, 0.00861634, 0.0128731, 0.0254425, 0.0380118, 0.0751269, 0.112242, 0.331431");
                    values ("0.00547116, 0.00752074, 0.0105571, 0.0135974, 0.0225833, 0.0315719, 0.0581175, 0.0846638, 0.163053, 0.241443, 0.704385", \
                            "0.00765468, 0.00907898, 0.0114812, 0.0141154, 0.0225842, 0.0315721, 0.0581175, 0.0846644, 0.163053, 0.241443, 0.704387", \
                            "0.012624, 0.014921, 0.0177734, 0.0202519, 0.0266797, 0.0339497, 0.0583189, 0.0846645, 0.163054, 0.241444, 0.704385", \
                            "0.0215532, 0.025074, 0.0294055, 0.033099, 0.041993, 0.0492689, 0.0681372, 0.0898626, 0.163151, 0.241443, 0.704386", \
                            "0.0302455, 0.0347041, 0.0402254, 0.0449654, 0.0563828, 0.0656161, 0.0871071, 0.105287, 0.169437, 0.242432, 0.704387", \
                            "0.038224, 0.0434084, 0.0498399, 0.0553789, 0.0688079, 0.0797031, 0.104854, 0.124866, 0.181934, 0.24922, 0.704386", \
                            "0.0552463, 0.0617224, 0.0697916, 0.0767513, 0.093701, 0.107586, 0.13979, 0.165138, 0.223245, 0.279509, 0.704388", \
                            "0.0712396, 0.0786897, 0.0880472, 0.0961394, 0.115855, 0.132037, 0.169855, 0.199727, 0.267539, 0.321512, 0.711767", \
                            "0.106364, 0.11532, 0.126877, 0.136994, 0.161771, 0.182106, 0.229816, 0.267919, 0.354575, 0.422103, 0.765192", \
                            "0.14054, 0.150309, 0.16334, 0.174953, 0.203706, 0.227391, 0.282908, 0.327352, 0.429267, 0.508704, 0.848064");
                }
            }
        }
    }
    cell ("zs_inv_4") {
        area : 4.818;
        cell_leakage_power : 1.00924;
        leakage_power () {
            when : "!A";
            value : 0.000833077;
        }
        leakage_power () {
            when : "A";
            value : 2.01765;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.00857017;
            rise_capacitance : 0.0085707;
            fall_capacitance : 0.00856963;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 0.563059;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("nldm_zs_inv_4") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00340734, 0.00520193, 0.0109904, 0.0167788, 0.0354495, 0.0541202, 0.114343, 0.174565, 0.368812, 0.563059");
                    values ("0.0141005, 0.0158666, 0.0186504, 0.021371, 0.0298694, 0.0381365, 0.0642578, 0.090113, 0.173134, 0.256014, 0.523261, 0.79046", \
                            "0.0192033, 0.0208372, 0.0234488, 0.0260615, 0.0344298, 0.0426973, 0.0689459, 0.0949033, 0.178087, 0.26104, 0.52831, 0.795527", \
                            "0.0265343, 0.029398, 0.0334224, 0.0369451, 0.0462082, 0.054267, 0.0803273, 0.106296, 0.189614, 0.272658, 0.540069, 0.807294", \
                            "0.0362477, 0.0406752, 0.0469554, 0.0524762, 0.0671178, 0.0789089, 0.107976, 0.133633, 0.216697, 0.299733, 0.567236, 0.834537", \
                            "0.043784, 0.0492971, 0.0572356, 0.0643105, 0.0833474, 0.0988031, 0.136835, 0.165959, 0.248521, 0.331357, 0.598721, 0.866015", \
                            "0.0499537, 0.0562283, 0.0653306, 0.0735155, 0.0958496, 0.114214, 0.159701, 0.194475, 0.280778, 0.36332, 0.630381, 0.897602", \
                            "0.0618465, 0.0693957, 0.0804108, 0.0903933, 0.118095, 0.141389, 0.200395, 0.245968, 0.354107, 0.437905, 0.703925, 0.970796", \
                            "0.0720517, 0.0805552, 0.0929961, 0.104301, 0.135858, 0.162684, 0.231885, 0.286134, 0.415455, 0.512189, 0.778112, 1.04446", \
                            "0.0925753, 0.102667, 0.117534, 0.131104, 0.169191, 0.201843, 0.287836, 0.357099, 0.525681, 0.652358, 0.950892, 1.21574", \
                            "0.111057, 0.122246, 0.138858, 0.154103, 0.197098, 0.23409, 0.332228, 0.412397, 0.611426, 0.762771, 1.11735, 1.3886");
                }
                rise_transition ("nldm_zs_inv_4") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00340734, 0.00520193, 0.0109904, 0.0167788, 0.0354495, 0.0541202, 0.114343, 0.174565, 0.368812, 0.563059");
                    values ("0.00970386, 0.0119743, 0.01564, 0.0193068, 0.0311325, 0.0429551, 0.0810802, 0.119201, 0.242154, 0.365104, 0.761676, 1.15825", \
                            "0.0115134, 0.0132361, 0.0162887, 0.0195602, 0.0311325, 0.0429549, 0.0810804, 0.119201, 0.242154, 0.365104, 0.761677, 1.15825", \
                            "0.0189302, 0.0210461, 0.0238803, 0.0260733, 0.0347733, 0.0447862, 0.0810802, 0.119201, 0.242155, 0.365104, 0.761676, 1.15825", \
                            "0.0301626, 0.0334113, 0.0379398, 0.0418729, 0.0522966, 0.0605848, 0.0890677, 0.122339, 0.242155, 0.365104, 0.761676, 1.15825", \
                            "0.039977, 0.0442364, 0.0502536, 0.0554968, 0.0691804, 0.0800824, 0.107513, 0.135871, 0.244539, 0.365104, 0.761676, 1.15825", \
                            "0.0484028, 0.053345, 0.0604601, 0.0667526, 0.0833415, 0.0964882, 0.128597, 0.15462, 0.25368, 0.367296, 0.761678, 1.15825", \
                            "0.065856, 0.0717503, 0.0804648, 0.0883882, 0.110046, 0.127626, 0.170038, 0.202042, 0.289248, 0.389218, 0.761798, 1.15825", \
                            "0.0821638, 0.0886343, 0.0983348, 0.107284, 0.132374, 0.153325, 0.204771, 0.243247, 0.335178, 0.424851, 0.771292, 1.15825", \
                            "0.11818, 0.125389, 0.136444, 0.146844, 0.176875, 0.202959, 0.27024, 0.321839, 0.441319, 0.531044, 0.830584, 1.18128", \
                            "0.153442, 0.160955, 0.172732, 0.183992, 0.217114, 0.246461, 0.324664, 0.386637, 0.531524, 0.637657, 0.919498, 1.23986");
                }
                cell_fall ("nldm_zs_inv_4") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00340734, 0.00520193, 0.0109904, 0.0167788, 0.0354495, 0.0541202, 0.114343, 0.174565, 0.368812, 0.563059");
                    values ("0.0108203, 0.0118604, 0.0134816, 0.0150547, 0.0199532, 0.0247269, 0.0398797, 0.0549268, 0.103325, 0.15167, 0.307525, 0.463454", \
                            "0.0146386, 0.0160252, 0.0179884, 0.0196871, 0.0246171, 0.0294368, 0.0446863, 0.0597812, 0.108244, 0.156621, 0.312548, 0.46841", \
                            "0.0192352, 0.0214282, 0.0245337, 0.0272643, 0.0345266, 0.0404049, 0.0559502, 0.0710772, 0.119607, 0.168018, 0.324009, 0.479933", \
                            "0.0239627, 0.0273475, 0.0321634, 0.036419, 0.0478028, 0.0570394, 0.0798659, 0.0974262, 0.146012, 0.194409, 0.350413, 0.506363", \
                            "0.0262163, 0.0305648, 0.0367558, 0.0422362, 0.0569674, 0.068995, 0.0988473, 0.121788, 0.176781, 0.225044, 0.380934, 0.536859", \
                            "0.0269961, 0.0321182, 0.0394127, 0.0458728, 0.0632644, 0.0775118, 0.113054, 0.14044, 0.205819, 0.255897, 0.411558, 0.567417", \
                            "0.0260606, 0.0325781, 0.0418792, 0.0501293, 0.0723828, 0.0906652, 0.136573, 0.172209, 0.257481, 0.321644, 0.482527, 0.638106", \
                            "0.0231311, 0.0307261, 0.0415983, 0.0512641, 0.0773978, 0.0989091, 0.153073, 0.19531, 0.296859, 0.373328, 0.553994, 0.709134", \
                            "0.0128533, 0.0222835, 0.03589, 0.0480593, 0.0811673, 0.108552, 0.17779, 0.232031, 0.363498, 0.463084, 0.697976, 0.873739", \
                            "0.000144, 0.010888, 0.026514, 0.040576, 0.079082, 0.111095, 0.192352, 0.256191, 0.411534, 0.529836, 0.809625, 1.01868");
                }
                fall_transition ("nldm_zs_inv_4") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00340734, 0.00520193, 0.0109904, 0.0167788, 0.0354495, 0.0541202, 0.114343, 0.174565, 0.368812, 0.563059");
                    values ("0.00494772, 0.00611299, 0.00799873, 0.00988866, 0.0159942, 0.0221044, 0.041818, 0.0615343, 0.125131, 0.188728, 0.39386, 0.598994", \
                            "0.00721015, 0.00809356, 0.00943664, 0.0109292, 0.0162937, 0.0221099, 0.0418183, 0.0615344, 0.125131, 0.188728, 0.39386, 0.598991", \
                            "0.0119607, 0.0133893, 0.0154046, 0.0171854, 0.0220196, 0.0263175, 0.0429839, 0.0616389, 0.125131, 0.188727, 0.39386, 0.598993", \
                            "0.0205353, 0.0227275, 0.0258139, 0.0285186, 0.0357092, 0.0415699, 0.0564563, 0.0707781, 0.126534, 0.188728, 0.393861, 0.598994", \
                            "0.0289603, 0.0317301, 0.0356436, 0.039091, 0.0483216, 0.0558419, 0.0746578, 0.089508, 0.136779, 0.192682, 0.393862, 0.598994", \
                            "0.0367315, 0.0399494, 0.0445017, 0.0485175, 0.0593145, 0.0681696, 0.0903323, 0.107637, 0.152676, 0.203152, 0.394026, 0.598994", \
                            "0.0533935, 0.0573967, 0.0630928, 0.0681308, 0.0817035, 0.0928914, 0.121207, 0.143337, 0.19725, 0.240627, 0.407801, 0.600342", \
                            "0.0691276, 0.0737032, 0.0802754, 0.0861186, 0.1019, 0.114913, 0.147985, 0.174036, 0.237351, 0.286156, 0.435825, 0.613964", \
                            "0.103896, 0.10929, 0.117261, 0.124476, 0.144225, 0.160585, 0.202166, 0.235129, 0.316104, 0.378143, 0.529239, 0.679546", \
                            "0.137934, 0.143685, 0.152471, 0.160609, 0.183315, 0.202329, 0.25074, 0.289091, 0.383926, 0.457038, 0.633029, 0.772655");
                }
            }
        }
    }
    cell ("zs_inv_8") {
        area : 9.636;
        cell_leakage_power : 2.01848;
        leakage_power () {
            when : "!A";
            value : 0.00166615;
        }
        leakage_power () {
            when : "A";
            value : 4.0353;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.017141;
            rise_capacitance : 0.0171424;
            fall_capacitance : 0.0171395;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            max_capacitance : 1.03547;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("nldm_zs_inv_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0145635, 0.0227538, 0.0519949, 0.081236, 0.185633, 0.29003, 0.66275, 1.03547");
                    values ("0.013699, 0.0147275, 0.0183117, 0.0244642, 0.0304266, 0.0510937, 0.0714284, 0.143485, 0.215357, 0.471776, 0.728132", \
                            "0.0187532, 0.0197903, 0.0231273, 0.0290803, 0.0349847, 0.0557151, 0.0761492, 0.148398, 0.220346, 0.476825, 0.733205", \
                            "0.0258385, 0.027585, 0.0329585, 0.040594, 0.0467446, 0.0671406, 0.0875264, 0.159881, 0.231927, 0.488549, 0.744951", \
                            "0.03518, 0.0378666, 0.0462293, 0.0581941, 0.0679751, 0.0944803, 0.115063, 0.186998, 0.258997, 0.515702, 0.772171", \
                            "0.0424654, 0.0457914, 0.0563113, 0.0717091, 0.0844691, 0.119208, 0.145517, 0.218962, 0.290695, 0.547196, 0.80365", \
                            "0.048458, 0.0522343, 0.0642664, 0.0821465, 0.0971771, 0.138601, 0.170084, 0.251388, 0.322777, 0.578884, 0.835249", \
                            "0.0600517, 0.0645865, 0.0791188, 0.101014, 0.119764, 0.172868, 0.213992, 0.319879, 0.39768, 0.652543, 0.9085", \
                            "0.070034, 0.0751353, 0.0915351, 0.116363, 0.137771, 0.199403, 0.248023, 0.37455, 0.467338, 0.726889, 0.982258", \
                            "0.0901923, 0.0962263, 0.115784, 0.145627, 0.171509, 0.247122, 0.308289, 0.472099, 0.593683, 0.900051, 1.15382", \
                            "0.10843, 0.115094, 0.136897, 0.170472, 0.19972, 0.285604, 0.355786, 0.547723, 0.692592, 1.05863, 1.32697");
                }
                rise_transition ("nldm_zs_inv_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0145635, 0.0227538, 0.0519949, 0.081236, 0.185633, 0.29003, 0.66275, 1.03547");
                    values ("0.00919471, 0.0105046, 0.0151891, 0.0235563, 0.031922, 0.0617802, 0.0916331, 0.198206, 0.304775, 0.685246, 1.06572", \
                            "0.0111518, 0.0121017, 0.0158995, 0.0235653, 0.031922, 0.0617802, 0.0916334, 0.198206, 0.304774, 0.685246, 1.06572", \
                            "0.0184204, 0.0197035, 0.0236382, 0.0289829, 0.0354101, 0.0621496, 0.0916332, 0.198206, 0.304775, 0.685246, 1.06572", \
                            "0.0293712, 0.0313571, 0.0374201, 0.0459299, 0.052914, 0.0738008, 0.0979369, 0.198206, 0.304775, 0.685246, 1.06572", \
                            "0.0389513, 0.0415343, 0.0495611, 0.0608747, 0.0699744, 0.0946177, 0.114955, 0.203704, 0.305051, 0.685246, 1.06571", \
                            "0.0472258, 0.0502, 0.0596338, 0.0732612, 0.0843035, 0.113659, 0.136068, 0.215921, 0.310372, 0.685246, 1.06572", \
                            "0.064471, 0.067984, 0.0794391, 0.0967727, 0.111326, 0.150532, 0.179586, 0.257036, 0.338619, 0.686466, 1.06572", \
                            "0.0806553, 0.0844913, 0.0971857, 0.116889, 0.133884, 0.181065, 0.216327, 0.305502, 0.379291, 0.700186, 1.06589", \
                            "0.116526, 0.120752, 0.135121, 0.158188, 0.178724, 0.238795, 0.285717, 0.403792, 0.489139, 0.767732, 1.09651", \
                            "0.151743, 0.156103, 0.171311, 0.196415, 0.219178, 0.287668, 0.343114, 0.486224, 0.588526, 0.863005, 1.16165");
                }
                cell_fall ("nldm_zs_inv_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0145635, 0.0227538, 0.0519949, 0.081236, 0.185633, 0.29003, 0.66275, 1.03547");
                    values ("0.0105819, 0.011191, 0.0132851, 0.0168381, 0.0202745, 0.0322333, 0.0440498, 0.0860335, 0.127946, 0.277472, 0.427068", \
                            "0.0143035, 0.0151459, 0.0177615, 0.0214757, 0.0249416, 0.0370004, 0.048873, 0.0909376, 0.132886, 0.282493, 0.432023", \
                            "0.0187053, 0.0200377, 0.0241747, 0.0300962, 0.034953, 0.048254, 0.0601458, 0.102283, 0.14427, 0.293949, 0.443543", \
                            "0.0231466, 0.0251999, 0.0316054, 0.0408493, 0.0484728, 0.069267, 0.0850963, 0.128706, 0.170664, 0.320351, 0.469973", \
                            "0.0251677, 0.0278057, 0.036038, 0.047956, 0.0578377, 0.0849783, 0.105688, 0.159217, 0.20135, 0.350883, 0.500474", \
                            "0.0257612, 0.0288681, 0.0385667, 0.0526198, 0.0642938, 0.0965168, 0.121218, 0.185068, 0.232252, 0.381529, 0.531044", \
                            "0.0244917, 0.0284408, 0.0407995, 0.0587552, 0.073702, 0.115156, 0.14718, 0.230432, 0.291873, 0.452592, 0.601779", \
                            "0.021307, 0.0259022, 0.0403351, 0.0613858, 0.078949, 0.127774, 0.165625, 0.264612, 0.337858, 0.523828, 0.672882", \
                            "0.0106006, 0.016285, 0.0343038, 0.0608533, 0.0831393, 0.145407, 0.193884, 0.321607, 0.416869, 0.658946, 0.835933", \
                            "-0.002408, 0.004044, 0.024686, 0.055422, 0.081383, 0.154308, 0.211281, 0.361927, 0.47488, 0.763141, 0.973758");
                }
                fall_transition ("nldm_zs_inv_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 1.07537, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.0145635, 0.0227538, 0.0519949, 0.081236, 0.185633, 0.29003, 0.66275, 1.03547");
                    values ("0.00468611, 0.00535865, 0.00776629, 0.0120814, 0.0164023, 0.0318375, 0.0472761, 0.102398, 0.157522, 0.354326, 0.551131", \
                            "0.00697935, 0.00756071, 0.00926211, 0.0127806, 0.0166713, 0.0318377, 0.0472762, 0.102398, 0.157522, 0.354324, 0.55113", \
                            "0.0116137, 0.0124849, 0.0151715, 0.0190523, 0.0222849, 0.0341761, 0.048012, 0.102398, 0.157522, 0.354326, 0.55113", \
                            "0.0200028, 0.0213394, 0.0254576, 0.0313203, 0.0361326, 0.0494684, 0.0601779, 0.105538, 0.157711, 0.354326, 0.551131", \
                            "0.0282883, 0.0299755, 0.035191, 0.0426796, 0.0488661, 0.0658673, 0.079041, 0.118534, 0.164536, 0.354327, 0.551132", \
                            "0.035952, 0.0379101, 0.0439752, 0.0527056, 0.0599539, 0.0799991, 0.0954606, 0.136748, 0.177495, 0.355266, 0.551129", \
                            "0.0524286, 0.0548565, 0.0624329, 0.0733914, 0.0825094, 0.107965, 0.127781, 0.179939, 0.219634, 0.372883, 0.554067", \
                            "0.0680326, 0.0707933, 0.0795108, 0.0922318, 0.102836, 0.132479, 0.155709, 0.217109, 0.263358, 0.404185, 0.570743", \
                            "0.102635, 0.10584, 0.116324, 0.132099, 0.145403, 0.182661, 0.211909, 0.290188, 0.349264, 0.503252, 0.642274", \
                            "0.136621, 0.139984, 0.151426, 0.169318, 0.184679, 0.228038, 0.262073, 0.35345, 0.423008, 0.603364, 0.740217");
                }
            }
        }
    }
}
