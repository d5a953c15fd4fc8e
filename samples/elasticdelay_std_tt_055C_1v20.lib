/*
 * elasticdelay_std_tt_055C_1v20: NLDM timing library written by elasticdelay (elasticdelay.liberty.writer.write_liberty).
 * Corner tt_055C_1v20: process tt, supply 1.2 V, temperature 55.0 C.
 * Units, delay and slew thresholds and slew_derate_from_library are those of the kit header read from /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; no cell table of the kit is used.
 * Tables, pin capacitances and max_capacitance come from the elasticdelay model (LibraryTables); the notes below say how they were made.
 * note: INV_X1 std characterised by elasticdelay with ngspice on sky130A (tt); model: D quadratic in (Vdd, T) per grid point and (V, T) patch, fitted on supplies [0.9, 0.925, 0.95, 0.975, 1.0, 1.05, 1.1, 1.175, 1.25, 1.325, 1.4, 1.5, 1.6, 1.7, 1.8] V and temperatures [-30.0, -17.5, -5.0, 7.5, 20.0, 45.0, 70.0, 95.0, 120.0] C; evaluated at this corner
 * note: input waveform of every table: the edge of an INV_X1 (std) output driving an INV_X1, measured with ngspice at the table's own supply and temperature and scaled in time so that its slew-threshold time is the table's input transition (decks/driver.spice)
 */
library ("elasticdelay_std_tt_055C_1v20") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  /* process: Liberty's process multiplier, 1.0 at the nominal process; this library
     writes no k_process factor, so the figure scales nothing. */
  nom_process : 1.0;
  nom_voltage : 1.2;
  nom_temperature : 55.0;
  operating_conditions ("tt_055C_1v20") {
    process : 1.0;
    voltage : 1.2;
    temperature : 55.0;
  }
  default_operating_conditions : "tt_055C_1v20";
  voltage_map ("VPWR", 1.2);
  voltage_map ("VGND", 0.0);
  voltage_map ("VPB", 1.2);
  voltage_map ("VNB", 0.0);
  lu_table_template ("del_13x13_0") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08066, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.9879, 1.5");
    index_2 ("0.0005, 0.0008137, 0.001324, 0.002155, 0.003507, 0.005707, 0.009288, 0.01511, 0.0246, 0.04003, 0.06514, 0.106, 0.1725");
  }
  cell ("INV_X1") {
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0017142307283899367;
      rise_capacitance : 0.0017083573810228138;
      fall_capacitance : 0.0017142307283899367;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1725;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_13x13_0") {
          index_1 ("0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08066, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.9879, 1.5");
          index_2 ("0.0005, 0.0008137, 0.001324, 0.002155, 0.003507, 0.005707, 0.009288, 0.01511, 0.0246, 0.04003, 0.06514, 0.106, 0.1725");
          values ( \
            "0.027643890555748778, 0.03211696180187851, 0.03892138126278291, 0.049474839958982525, 0.06614015374615495, 0.09284328831282376, 0.13599102504004604, 0.20591759135271814, 0.3197494578576361, 0.5047376327285501, 0.8057148414835535, 1.2954346220160504, 2.0924400762092072", \
            "0.03042276100427213, 0.03501668181065274, 0.042002377758788775, 0.05264759688919171, 0.06937979157130256, 0.09614609149859427, 0.1393452127463126, 0.2093122131591641, 0.323170846541851, 0.5081733204732607, 0.8091600252715054, 1.298890479938943, 2.095898713313485", \
            "0.034567602801350794, 0.039238834189773766, 0.046421097988502476, 0.057426179188404244, 0.07438874063570262, 0.10121716605084802, 0.14447523053273345, 0.21448131200837178, 0.32837568330413247, 0.5134016390730469, 0.8144033789070637, 1.3041460494231423, 2.101154377941162", \
            "0.04059201228697385, 0.045485289042058, 0.052889224652179184, 0.06421570855129896, 0.08176104462212254, 0.10901146700562034, 0.1523192905005007, 0.22237326638628474, 0.33629922650710276, 0.5213503870254892, 0.8223691011043788, 1.3121201457008835, 2.1091359226599105", \
            "0.04886662070457388, 0.054286373032331754, 0.06221243854251988, 0.07409408542518629, 0.09219846414872516, 0.12036206363255456, 0.16432775151736903, 0.2344137118697212, 0.3483614826868182, 0.5334304560546314, 0.8344675838396269, 1.3242336413104265, 2.1212621678729757", \
            "0.059880680508855394, 0.06615969209190123, 0.07514892369807057, 0.08817491916126576, 0.10730748096329018, 0.1364150419267528, 0.1818170548344796, 0.252824252028428, 0.3667764484412641, 0.551841052492579, 0.8528746628734318, 1.3426464007737313, 2.139680601809654", \
            "0.07417130041621703, 0.08176153179141618, 0.09248334598875901, 0.10742324790841164, 0.12869489297687603, 0.15957671764685713, 0.20651649406588465, 0.279783913111807, 0.39492234968605666, 0.5799349818214085, 0.8809206835959875, 1.3706711560069982, 2.167698782422823", \
            "0.09214200236981666, 0.10181866407462603, 0.11506740761009705, 0.13305857384845876, 0.15765473337951338, 0.1921138329646666, 0.24194812048397107, 0.3176661936822161, 0.4363310522088436, 0.6227438249690987, 0.9236039465204298, 1.413221291546182, 2.21020034165088", \
            "0.11414937147342119, 0.12683473977010123, 0.14391019470187583, 0.16647849053957686, 0.19624729939564836, 0.236278839006956, 0.29185276303957053, 0.37207484170238997, 0.4946433535254521, 0.6864679039847621, 0.9888128814307056, 1.4782137241695237, 2.2749489104506", \
            "0.14051962506098706, 0.1571776833319562, 0.17960015954787809, 0.2088979997990529, 0.24642838524145844, 0.294944037314124, 0.35948649387730586, 0.4486663780343007, 0.5780555725650242, 0.7760713759729506, 1.0865265467307015, 1.57726133530895, 2.373667181082565", \
            "0.170800689844845, 0.19306551824255083, 0.22279228292389266, 0.26122244255475824, 0.3100552216138024, 0.3712832464355109, 0.44944083443462024, 0.5527022610599748, 0.6957637169986193, 0.9039729538731525, 1.2243114205161532, 1.726770435145888, 2.5240654196753884", \
            "0.20382704548151803, 0.23363812529306932, 0.273338093000696, 0.32443896693880575, 0.38851117293809917, 0.46814903258426266, 0.5666130706664332, 0.6913589127042682, 0.8563252055203201, 1.0849288992180195, 1.4203716974939837, 1.9387591184472575, 2.7523303075835015", \
            "0.23689348063326432, 0.27681571759783796, 0.3298639915248429, 0.39810016512115687, 0.48329137246410725, 0.5877709015770102, 0.7156521998759512, 0.8722627780487775, 1.070813022278024, 1.3331531362081552, 1.6987109476181042, 2.239236345456887, 3.0785714455232354" \
          );
        }
        cell_fall ("del_13x13_0") {
          index_1 ("0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08066, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.9879, 1.5");
          index_2 ("0.0005, 0.0008137, 0.001324, 0.002155, 0.003507, 0.005707, 0.009288, 0.01511, 0.0246, 0.04003, 0.06514, 0.106, 0.1725");
          values ( \
            "0.022847317392804586, 0.02558062677052921, 0.02961428924476296, 0.035597788281107254, 0.04492247514785079, 0.05991547850518448, 0.08419434950379513, 0.12359068698666449, 0.18775511511554882, 0.2920505594102949, 0.46175546934943434, 0.737883965570983, 1.1872802756044527", \
            "0.02627429850384067, 0.02935289703722395, 0.033848358162300335, 0.040371374388922285, 0.05007755511370262, 0.0651032677395996, 0.08939100913350877, 0.12878734354067273, 0.19295298000397637, 0.2972475303095057, 0.4669490033331849, 0.7430886834261882, 1.1924814961037526", \
            "0.030738629029705457, 0.0342238233754313, 0.039297521393929974, 0.046590501315218705, 0.05720421320855924, 0.07298282688802354, 0.09732006105517221, 0.13671040562918443, 0.20086549393532888, 0.3051579657134087, 0.47485248484792186, 0.7509908417324063, 1.200386102860993", \
            "0.036914573879744395, 0.04074049802958256, 0.04638202023083782, 0.054618539525513106, 0.06646644971918954, 0.08373276844875388, 0.10933380247341262, 0.14878954344953968, 0.2129208692499529, 0.3171877888370286, 0.4868733102209121, 0.7630020631077582, 1.21240240804079", \
            "0.04524257561794837, 0.0497231246919086, 0.05608099114708456, 0.06518037112489543, 0.07846823098018116, 0.0976942216168887, 0.1256944957855715, 0.16710074337171915, 0.2312812218648203, 0.33549361517695986, 0.5051346103071138, 0.7812281514712869, 1.2306206416298004", \
            "0.0564015792945175, 0.061649836627078194, 0.06918378210563841, 0.07974304786201664, 0.09443232302145008, 0.11586349149906067, 0.146983483038531, 0.1921893817645286, 0.259193196078126, 0.36339565586946043, 0.5329448798298229, 0.808980592741287, 1.2583201713477277", \
            "0.07121728213333665, 0.07766516477027975, 0.08670476195683609, 0.09914786831473474, 0.11641670268689072, 0.14018004759141317, 0.17475526432529687, 0.22491918236094266, 0.2978926531343784, 0.40592308653494247, 0.5753712921199208, 0.85123920577066, 1.3004860584261602", \
            "0.09068833233432644, 0.09881951939413136, 0.10995219884544609, 0.12516402068739116, 0.14556235467555953, 0.17353227207198677, 0.21186071664250494, 0.26750886776550464, 0.34835044189972164, 0.4656211250576861, 0.6399031299228691, 0.915535067685494, 1.3645191316380698", \
            "0.11589639574434477, 0.126380990585992, 0.1407358534130791, 0.15969883394816903, 0.18478673428556222, 0.21791209040113896, 0.26294731881597305, 0.3245052494793922, 0.41419035422425426, 0.5439198394520443, 0.732394839967428, 1.013701034830404, 1.4622804126169575", \
            "0.148937652832764, 0.16225173500334156, 0.1806328318790471, 0.20517333165706125, 0.2367349631046878, 0.2775161088651232, 0.33084437465003597, 0.4029284874647934, 0.5018051238582946, 0.6457891803361149, 0.8538649826067852, 1.1565924487801773, 1.6111819067257995", \
            "0.1925697460059495, 0.20951714959148468, 0.2328956419453859, 0.26419206643814164, 0.3050062645606445, 0.35650710451698253, 0.42210232320802105, 0.507299075751113, 0.6225494863423838, 0.7807694108630986, 1.0118668260042232, 1.3453061367504047, 1.8315539148983637", \
            "0.24855121936658436, 0.2715803894540413, 0.30193512609535933, 0.3417584550390558, 0.3937545155711326, 0.46028900862869376, 0.543090297921615, 0.6476705570325724, 0.7835628429593536, 0.9668562592338417, 1.2202687013650046, 1.5907284646890463, 2.12494991503144", \
            "0.3188184226251751, 0.35023214161962296, 0.3917331675374572, 0.4443813743556186, 0.5105916510992401, 0.5953343432611693, 0.7022852254513011, 0.8339026770971737, 1.000191954944802, 1.215904338251418, 1.507082022606612, 1.9132365783298826, 2.506520364360274" \
          );
        }
        rise_transition ("del_13x13_0") {
          index_1 ("0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08066, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.9879, 1.5");
          index_2 ("0.0005, 0.0008137, 0.001324, 0.002155, 0.003507, 0.005707, 0.009288, 0.01511, 0.0246, 0.04003, 0.06514, 0.106, 0.1725");
          values ( \
            "0.018459915637236535, 0.023787091126223993, 0.03257661432710571, 0.047023990180828895, 0.07057567293149442, 0.10891723442291903, 0.171323845662804, 0.272778424961465, 0.4381534237013449, 0.7070407959602532, 1.1445948942012412, 1.8566204162321522, 3.015433576195333", \
            "0.01910160988904452, 0.024428433518843065, 0.0330845184777937, 0.04734929528113713, 0.0706780111268075, 0.10891902564628717, 0.1713238365934472, 0.2727820904161944, 0.4381556099312671, 0.7070407812687789, 1.1446071352429832, 1.8566231282716443, 3.0154429478975997", \
            "0.019976385740958225, 0.025381713511281677, 0.03412634601014036, 0.04823013757990659, 0.07130588048124359, 0.10918191749429282, 0.1713273748071304, 0.2727814558921402, 0.4381509731036535, 0.7070348813923146, 1.1446028992839254, 1.856632805975714, 3.0154505066079986", \
            "0.021735820163122796, 0.026983405555811663, 0.0356929186106985, 0.049919690329144076, 0.07274525504219395, 0.1102297190283486, 0.17180753405621296, 0.27279014097008225, 0.43815582045760215, 0.7070329796139296, 1.1446034250820478, 1.8566308338857747, 3.015447145528535", \
            "0.024957209141021515, 0.030114504481955927, 0.03859444666489266, 0.05256855167207909, 0.07546680237354697, 0.112529158283904, 0.1734558308737481, 0.27353656611844157, 0.4381657735958193, 0.7070340409203593, 1.1446059145189396, 1.8566264502581569, 3.0154572964187842", \
            "0.030193185977906142, 0.03554064212025291, 0.04388964110510777, 0.05749051113461587, 0.07990009583196753, 0.1168571521441929, 0.17702108514794357, 0.27604345702804023, 0.43922862366481963, 0.7070489879908273, 1.1446000899579856, 1.8566271566758332, 3.0154514476183776", \
            "0.03851730082699816, 0.04402066838415074, 0.05255826498935433, 0.0660644210622066, 0.08787949225620681, 0.12398919793791954, 0.18384694919010264, 0.28144749617343623, 0.4429318469236525, 0.7084549450282736, 1.1446080452736553, 1.8566383183322728, 3.015450543584924", \
            "0.05111039622834144, 0.057064752490072465, 0.06616175568863379, 0.07985897445992185, 0.10150403136372724, 0.1365677738558069, 0.1949782104889224, 0.2919681055934394, 0.45095039470896736, 0.713818531581506, 1.146342467911699, 1.856630199215155, 3.0154579344280936", \
            "0.06984728529001483, 0.07669694477464542, 0.08651362884526587, 0.10118384226434338, 0.12315051671298641, 0.1578659846602764, 0.21445729331133195, 0.3091950873988963, 0.466959178521715, 0.7255977679173167, 1.153961175548234, 1.858602217321775, 3.01545600957422", \
            "0.09695734745272755, 0.1052953654515156, 0.11679563735464313, 0.1328716433255343, 0.15628864103690576, 0.19148355754960655, 0.24727412076635436, 0.3388728915305861, 0.4933446437945074, 0.7496000229754325, 1.1711543855073603, 1.869254159769659, 3.0175146254882277", \
            "0.13591171183175524, 0.1462207024758233, 0.16042931746219813, 0.17940646659268927, 0.20532060125487, 0.24269247314220113, 0.2991268529884869, 0.3889797954492007, 0.5380916575806365, 0.7897874220307912, 1.2067464315750693, 1.8941419488218507, 3.032081663015437", \
            "0.19126519794758393, 0.20483126383606176, 0.2226030098259764, 0.24606745294474502, 0.2767914933098731, 0.3181949966558519, 0.37792183853089334, 0.4685208178877529, 0.6141245359183904, 0.8568290353632093, 1.267634681850633, 1.946452477428485, 3.068008191458908", \
            "0.2687901352151957, 0.2871091192285581, 0.3108156085368582, 0.3407720272431377, 0.37884598361485833, 0.4279791600646515, 0.4938703937790253, 0.5893873353360953, 0.7356222313421229, 0.971766045833447, 1.36799043288184, 2.0384283231898332, 3.1441174807813885" \
          );
        }
        fall_transition ("del_13x13_0") {
          index_1 ("0.01, 0.01518, 0.02305, 0.035, 0.05313, 0.08066, 0.1225, 0.1859, 0.2823, 0.4286, 0.6507, 0.9879, 1.5");
          index_2 ("0.0005, 0.0008137, 0.001324, 0.002155, 0.003507, 0.005707, 0.009288, 0.01511, 0.0246, 0.04003, 0.06514, 0.106, 0.1725");
          values ( \
            "0.010657337400061244, 0.01336672283709981, 0.017657495652041128, 0.024808884918897323, 0.036731312293451286, 0.056455263399733294, 0.08884116102127168, 0.1415150827062175, 0.22736753796077597, 0.3669654267519722, 0.5941293552336692, 0.9638058345283858, 1.565416090663557", \
            "0.01187717325193386, 0.014761297903830822, 0.01924480351131887, 0.026268228392835304, 0.037734994104072744, 0.05693611252372515, 0.08887423846669158, 0.1415125532285676, 0.22736934174353696, 0.3669647600574478, 0.5941148213203824, 0.9637827145141902, 1.5654073835092854", \
            "0.013224646370489507, 0.016435202755605872, 0.02136895503726333, 0.028831415133593826, 0.04027124698449135, 0.05874507550186027, 0.08978244018754786, 0.1415986926911773, 0.22736292219728618, 0.36696028498385397, 0.5941275358009472, 0.9638031265305249, 1.5654253029244425", \
            "0.014990250992708232, 0.018413815237252044, 0.023774331770536554, 0.03199161307418636, 0.044302493310060614, 0.06291368217127456, 0.09277343377595015, 0.14306980459851346, 0.2274931033776214, 0.36695733067146646, 0.5941400198078051, 0.9637855526934733, 1.5653779735996722", \
            "0.017850579933490106, 0.02133432492607836, 0.026950870518787383, 0.03576159279641125, 0.04911695163515073, 0.06920771602306552, 0.09935271515283298, 0.14772671139376736, 0.2296867245614708, 0.3670988192499016, 0.594113705100057, 0.9637901279093204, 1.5654078580586113", \
            "0.021958173296421406, 0.025905744333576907, 0.03175823880027473, 0.0408130765552029, 0.0551613663379244, 0.07676647851635485, 0.10921894237249866, 0.15785577509076168, 0.23668509494125983, 0.3701824838679962, 0.5942575216194896, 0.9637718428477777, 1.5654000548453053", \
            "0.028138429022418934, 0.03238410837793363, 0.03888351170857035, 0.04866581915552107, 0.06323522138035413, 0.08637400407866067, 0.12119586941915536, 0.17336075232133888, 0.252013872148836, 0.38044269105580597, 0.5983730125426857, 0.9639108586544829, 1.5654215893230135", \
            "0.036978038333431114, 0.042038607054012314, 0.04926142383498457, 0.059785589642100144, 0.07566399207870184, 0.09914264427872371, 0.13635249361417523, 0.19227119269240417, 0.27627413802711265, 0.40322082669330156, 0.6130374121454042, 0.9690530543373884, 1.5654969890912458", \
            "0.049158247467110415, 0.05550937977827247, 0.06411130687599044, 0.07619216579679816, 0.09319893477064464, 0.11866234803975237, 0.15644329558721676, 0.2162051895801353, 0.30616562113706747, 0.4411182204297236, 0.646592369598637, 0.9897000824656164, 1.571544883984588", \
            "0.06550846056510681, 0.07348964180673159, 0.08455702222641014, 0.09906551787001489, 0.11880027865032117, 0.14614061239325282, 0.18683828568649816, 0.24752317351406072, 0.3438506670380074, 0.4881878621111763, 0.7052733142338697, 1.0386318494504818, 1.6001481528781354", \
            "0.08935103824562154, 0.09867556840991434, 0.11198027030815531, 0.1302447283729075, 0.1540911682974222, 0.18587063001742457, 0.22965834397092563, 0.29456994914674595, 0.39249734263583136, 0.5474430634471277, 0.7793498170904165, 1.1287113477312678, 1.6708683541101461", \
            "0.12469799132507986, 0.1355406463398713, 0.15096551750531595, 0.17259596837548236, 0.20204147753789867, 0.240374286086545, 0.2911405023033876, 0.3610916802412106, 0.46488236977869496, 0.6229710325485063, 0.872334043821616, 1.2451138749170443, 1.8075523200452215", \
            "0.17551011245832215, 0.18972212653084553, 0.2078589161162409, 0.2329498750883882, 0.2675308428611231, 0.3144430542551401, 0.3753910267765571, 0.4560265175530215, 0.5681002561943778, 0.7337578174145797, 0.9898743871884683, 1.3907769379451382, 1.9905121577922227" \
          );
        }
      }
    }
  }
}
