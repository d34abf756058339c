* pattern bench inputs, written by benches/pattern_stimulus.py (edit that, not this)
.func change(k) {tstart + k*tclk + tskew}

* write enable and address
vwe we_s 0 pwl(0 {vdd} {change(15)} {vdd} {change(15) + tedge} 0 {change(31)} 0
+ {change(31) + tedge} {vdd} {change(47)} {vdd} {change(47) + tedge} 0 {change(63)} 0
+ {change(63) + tedge} {vdd} {change(79)} {vdd} {change(79) + tedge} 0)
va0 a0_s 0 pwl(0 0 {change(0)} 0 {change(0) + tedge} {vdd} {change(1)} {vdd}
+ {change(1) + tedge} 0 {change(2)} 0 {change(2) + tedge} {vdd} {change(3)} {vdd}
+ {change(3) + tedge} 0 {change(4)} 0 {change(4) + tedge} {vdd} {change(5)} {vdd}
+ {change(5) + tedge} 0 {change(6)} 0 {change(6) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(8)} 0 {change(8) + tedge} {vdd} {change(9)} {vdd}
+ {change(9) + tedge} 0 {change(10)} 0 {change(10) + tedge} {vdd} {change(11)} {vdd}
+ {change(11) + tedge} 0 {change(12)} 0 {change(12) + tedge} {vdd} {change(13)} {vdd}
+ {change(13) + tedge} 0 {change(14)} 0 {change(14) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0 {change(16)} 0 {change(16) + tedge} {vdd} {change(17)} {vdd}
+ {change(17) + tedge} 0 {change(18)} 0 {change(18) + tedge} {vdd} {change(19)} {vdd}
+ {change(19) + tedge} 0 {change(20)} 0 {change(20) + tedge} {vdd} {change(21)} {vdd}
+ {change(21) + tedge} 0 {change(22)} 0 {change(22) + tedge} {vdd} {change(23)} {vdd}
+ {change(23) + tedge} 0 {change(24)} 0 {change(24) + tedge} {vdd} {change(25)} {vdd}
+ {change(25) + tedge} 0 {change(26)} 0 {change(26) + tedge} {vdd} {change(27)} {vdd}
+ {change(27) + tedge} 0 {change(28)} 0 {change(28) + tedge} {vdd} {change(29)} {vdd}
+ {change(29) + tedge} 0 {change(30)} 0 {change(30) + tedge} {vdd} {change(31)} {vdd}
+ {change(31) + tedge} 0 {change(32)} 0 {change(32) + tedge} {vdd} {change(33)} {vdd}
+ {change(33) + tedge} 0 {change(34)} 0 {change(34) + tedge} {vdd} {change(35)} {vdd}
+ {change(35) + tedge} 0 {change(36)} 0 {change(36) + tedge} {vdd} {change(37)} {vdd}
+ {change(37) + tedge} 0 {change(38)} 0 {change(38) + tedge} {vdd} {change(39)} {vdd}
+ {change(39) + tedge} 0 {change(40)} 0 {change(40) + tedge} {vdd} {change(41)} {vdd}
+ {change(41) + tedge} 0 {change(42)} 0 {change(42) + tedge} {vdd} {change(43)} {vdd}
+ {change(43) + tedge} 0 {change(44)} 0 {change(44) + tedge} {vdd} {change(45)} {vdd}
+ {change(45) + tedge} 0 {change(46)} 0 {change(46) + tedge} {vdd} {change(47)} {vdd}
+ {change(47) + tedge} 0 {change(48)} 0 {change(48) + tedge} {vdd} {change(49)} {vdd}
+ {change(49) + tedge} 0 {change(50)} 0 {change(50) + tedge} {vdd} {change(51)} {vdd}
+ {change(51) + tedge} 0 {change(52)} 0 {change(52) + tedge} {vdd} {change(53)} {vdd}
+ {change(53) + tedge} 0 {change(54)} 0 {change(54) + tedge} {vdd} {change(55)} {vdd}
+ {change(55) + tedge} 0 {change(56)} 0 {change(56) + tedge} {vdd} {change(57)} {vdd}
+ {change(57) + tedge} 0 {change(58)} 0 {change(58) + tedge} {vdd} {change(59)} {vdd}
+ {change(59) + tedge} 0 {change(60)} 0 {change(60) + tedge} {vdd} {change(61)} {vdd}
+ {change(61) + tedge} 0 {change(62)} 0 {change(62) + tedge} {vdd} {change(63)} {vdd}
+ {change(63) + tedge} 0 {change(64)} 0 {change(64) + tedge} {vdd} {change(65)} {vdd}
+ {change(65) + tedge} 0 {change(66)} 0 {change(66) + tedge} {vdd} {change(67)} {vdd}
+ {change(67) + tedge} 0 {change(68)} 0 {change(68) + tedge} {vdd} {change(69)} {vdd}
+ {change(69) + tedge} 0 {change(70)} 0 {change(70) + tedge} {vdd} {change(71)} {vdd}
+ {change(71) + tedge} 0 {change(72)} 0 {change(72) + tedge} {vdd} {change(73)} {vdd}
+ {change(73) + tedge} 0 {change(74)} 0 {change(74) + tedge} {vdd} {change(75)} {vdd}
+ {change(75) + tedge} 0 {change(76)} 0 {change(76) + tedge} {vdd} {change(77)} {vdd}
+ {change(77) + tedge} 0 {change(78)} 0 {change(78) + tedge} {vdd} {change(79)} {vdd}
+ {change(79) + tedge} 0 {change(80)} 0 {change(80) + tedge} {vdd} {change(81)} {vdd}
+ {change(81) + tedge} 0 {change(82)} 0 {change(82) + tedge} {vdd} {change(83)} {vdd}
+ {change(83) + tedge} 0 {change(84)} 0 {change(84) + tedge} {vdd} {change(85)} {vdd}
+ {change(85) + tedge} 0 {change(86)} 0 {change(86) + tedge} {vdd} {change(87)} {vdd}
+ {change(87) + tedge} 0 {change(88)} 0 {change(88) + tedge} {vdd} {change(89)} {vdd}
+ {change(89) + tedge} 0 {change(90)} 0 {change(90) + tedge} {vdd} {change(91)} {vdd}
+ {change(91) + tedge} 0 {change(92)} 0 {change(92) + tedge} {vdd} {change(93)} {vdd}
+ {change(93) + tedge} 0 {change(94)} 0 {change(94) + tedge} {vdd} {change(95)} {vdd}
+ {change(95) + tedge} 0 {change(96)} 0 {change(96) + tedge} {vdd} {change(97)} {vdd}
+ {change(97) + tedge} 0 {change(98)} 0 {change(98) + tedge} {vdd} {change(99)} {vdd}
+ {change(99) + tedge} 0 {change(100)} 0 {change(100) + tedge} {vdd} {change(101)} {vdd}
+ {change(101) + tedge} 0 {change(102)} 0 {change(102) + tedge} {vdd} {change(103)} {vdd}
+ {change(103) + tedge} 0 {change(104)} 0 {change(104) + tedge} {vdd} {change(105)} {vdd}
+ {change(105) + tedge} 0 {change(106)} 0 {change(106) + tedge} {vdd} {change(107)} {vdd}
+ {change(107) + tedge} 0 {change(108)} 0 {change(108) + tedge} {vdd} {change(109)} {vdd}
+ {change(109) + tedge} 0 {change(110)} 0 {change(110) + tedge} {vdd} {change(111)} {vdd}
+ {change(111) + tedge} 0)
va1 a1_s 0 pwl(0 0 {change(1)} 0 {change(1) + tedge} {vdd} {change(3)} {vdd}
+ {change(3) + tedge} 0 {change(5)} 0 {change(5) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(9)} 0 {change(9) + tedge} {vdd} {change(11)} {vdd}
+ {change(11) + tedge} 0 {change(13)} 0 {change(13) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0 {change(17)} 0 {change(17) + tedge} {vdd} {change(19)} {vdd}
+ {change(19) + tedge} 0 {change(21)} 0 {change(21) + tedge} {vdd} {change(23)} {vdd}
+ {change(23) + tedge} 0 {change(25)} 0 {change(25) + tedge} {vdd} {change(27)} {vdd}
+ {change(27) + tedge} 0 {change(29)} 0 {change(29) + tedge} {vdd} {change(31)} {vdd}
+ {change(31) + tedge} 0 {change(33)} 0 {change(33) + tedge} {vdd} {change(35)} {vdd}
+ {change(35) + tedge} 0 {change(37)} 0 {change(37) + tedge} {vdd} {change(39)} {vdd}
+ {change(39) + tedge} 0 {change(41)} 0 {change(41) + tedge} {vdd} {change(43)} {vdd}
+ {change(43) + tedge} 0 {change(45)} 0 {change(45) + tedge} {vdd} {change(47)} {vdd}
+ {change(47) + tedge} 0 {change(49)} 0 {change(49) + tedge} {vdd} {change(51)} {vdd}
+ {change(51) + tedge} 0 {change(53)} 0 {change(53) + tedge} {vdd} {change(55)} {vdd}
+ {change(55) + tedge} 0 {change(57)} 0 {change(57) + tedge} {vdd} {change(59)} {vdd}
+ {change(59) + tedge} 0 {change(61)} 0 {change(61) + tedge} {vdd} {change(63)} {vdd}
+ {change(63) + tedge} 0 {change(65)} 0 {change(65) + tedge} {vdd} {change(67)} {vdd}
+ {change(67) + tedge} 0 {change(69)} 0 {change(69) + tedge} {vdd} {change(71)} {vdd}
+ {change(71) + tedge} 0 {change(73)} 0 {change(73) + tedge} {vdd} {change(75)} {vdd}
+ {change(75) + tedge} 0 {change(77)} 0 {change(77) + tedge} {vdd} {change(79)} {vdd}
+ {change(79) + tedge} 0 {change(81)} 0 {change(81) + tedge} {vdd} {change(83)} {vdd}
+ {change(83) + tedge} 0 {change(85)} 0 {change(85) + tedge} {vdd} {change(87)} {vdd}
+ {change(87) + tedge} 0 {change(89)} 0 {change(89) + tedge} {vdd} {change(91)} {vdd}
+ {change(91) + tedge} 0 {change(93)} 0 {change(93) + tedge} {vdd} {change(95)} {vdd}
+ {change(95) + tedge} 0 {change(97)} 0 {change(97) + tedge} {vdd} {change(99)} {vdd}
+ {change(99) + tedge} 0 {change(101)} 0 {change(101) + tedge} {vdd} {change(103)} {vdd}
+ {change(103) + tedge} 0 {change(105)} 0 {change(105) + tedge} {vdd} {change(107)} {vdd}
+ {change(107) + tedge} 0 {change(109)} 0 {change(109) + tedge} {vdd} {change(111)} {vdd}
+ {change(111) + tedge} 0)
va2 a2_s 0 pwl(0 0 {change(3)} 0 {change(3) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(11)} 0 {change(11) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0 {change(19)} 0 {change(19) + tedge} {vdd} {change(23)} {vdd}
+ {change(23) + tedge} 0 {change(27)} 0 {change(27) + tedge} {vdd} {change(31)} {vdd}
+ {change(31) + tedge} 0 {change(35)} 0 {change(35) + tedge} {vdd} {change(39)} {vdd}
+ {change(39) + tedge} 0 {change(43)} 0 {change(43) + tedge} {vdd} {change(47)} {vdd}
+ {change(47) + tedge} 0 {change(51)} 0 {change(51) + tedge} {vdd} {change(55)} {vdd}
+ {change(55) + tedge} 0 {change(59)} 0 {change(59) + tedge} {vdd} {change(63)} {vdd}
+ {change(63) + tedge} 0 {change(67)} 0 {change(67) + tedge} {vdd} {change(71)} {vdd}
+ {change(71) + tedge} 0 {change(75)} 0 {change(75) + tedge} {vdd} {change(79)} {vdd}
+ {change(79) + tedge} 0 {change(83)} 0 {change(83) + tedge} {vdd} {change(87)} {vdd}
+ {change(87) + tedge} 0 {change(91)} 0 {change(91) + tedge} {vdd} {change(95)} {vdd}
+ {change(95) + tedge} 0 {change(99)} 0 {change(99) + tedge} {vdd} {change(103)} {vdd}
+ {change(103) + tedge} 0 {change(107)} 0 {change(107) + tedge} {vdd} {change(111)} {vdd}
+ {change(111) + tedge} 0)
va3 a3_s 0 pwl(0 0 {change(7)} 0 {change(7) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0 {change(23)} 0 {change(23) + tedge} {vdd} {change(31)} {vdd}
+ {change(31) + tedge} 0 {change(39)} 0 {change(39) + tedge} {vdd} {change(47)} {vdd}
+ {change(47) + tedge} 0 {change(55)} 0 {change(55) + tedge} {vdd} {change(63)} {vdd}
+ {change(63) + tedge} 0 {change(71)} 0 {change(71) + tedge} {vdd} {change(79)} {vdd}
+ {change(79) + tedge} 0 {change(87)} 0 {change(87) + tedge} {vdd} {change(95)} {vdd}
+ {change(95) + tedge} 0 {change(103)} 0 {change(103) + tedge} {vdd} {change(111)} {vdd}
+ {change(111) + tedge} 0)

* data
vd0 d0_s 0 pwl(0 0 {change(0)} 0 {change(0) + tedge} {vdd} {change(1)} {vdd}
+ {change(1) + tedge} 0 {change(2)} 0 {change(2) + tedge} {vdd} {change(3)} {vdd}
+ {change(3) + tedge} 0 {change(4)} 0 {change(4) + tedge} {vdd} {change(5)} {vdd}
+ {change(5) + tedge} 0 {change(6)} 0 {change(6) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(8)} 0 {change(8) + tedge} {vdd} {change(9)} {vdd}
+ {change(9) + tedge} 0 {change(10)} 0 {change(10) + tedge} {vdd} {change(11)} {vdd}
+ {change(11) + tedge} 0 {change(12)} 0 {change(12) + tedge} {vdd} {change(13)} {vdd}
+ {change(13) + tedge} 0 {change(14)} 0 {change(14) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0 {change(31)} 0 {change(31) + tedge} {vdd} {change(32)} {vdd}
+ {change(32) + tedge} 0 {change(33)} 0 {change(33) + tedge} {vdd} {change(34)} {vdd}
+ {change(34) + tedge} 0 {change(35)} 0 {change(35) + tedge} {vdd} {change(36)} {vdd}
+ {change(36) + tedge} 0 {change(37)} 0 {change(37) + tedge} {vdd} {change(38)} {vdd}
+ {change(38) + tedge} 0 {change(39)} 0 {change(39) + tedge} {vdd} {change(40)} {vdd}
+ {change(40) + tedge} 0 {change(41)} 0 {change(41) + tedge} {vdd} {change(42)} {vdd}
+ {change(42) + tedge} 0 {change(43)} 0 {change(43) + tedge} {vdd} {change(44)} {vdd}
+ {change(44) + tedge} 0 {change(45)} 0 {change(45) + tedge} {vdd} {change(46)} {vdd}
+ {change(46) + tedge} 0 {change(63)} 0 {change(63) + tedge} {vdd} {change(64)} {vdd}
+ {change(64) + tedge} 0)
vd1 d1_s 0 pwl(0 {vdd} {change(0)} {vdd} {change(0) + tedge} 0 {change(1)} 0
+ {change(1) + tedge} {vdd} {change(2)} {vdd} {change(2) + tedge} 0 {change(3)} 0
+ {change(3) + tedge} {vdd} {change(4)} {vdd} {change(4) + tedge} 0 {change(5)} 0
+ {change(5) + tedge} {vdd} {change(6)} {vdd} {change(6) + tedge} 0 {change(7)} 0
+ {change(7) + tedge} {vdd} {change(8)} {vdd} {change(8) + tedge} 0 {change(9)} 0
+ {change(9) + tedge} {vdd} {change(10)} {vdd} {change(10) + tedge} 0 {change(11)} 0
+ {change(11) + tedge} {vdd} {change(12)} {vdd} {change(12) + tedge} 0 {change(13)} 0
+ {change(13) + tedge} {vdd} {change(14)} {vdd} {change(14) + tedge} 0 {change(32)} 0
+ {change(32) + tedge} {vdd} {change(33)} {vdd} {change(33) + tedge} 0 {change(34)} 0
+ {change(34) + tedge} {vdd} {change(35)} {vdd} {change(35) + tedge} 0 {change(36)} 0
+ {change(36) + tedge} {vdd} {change(37)} {vdd} {change(37) + tedge} 0 {change(38)} 0
+ {change(38) + tedge} {vdd} {change(39)} {vdd} {change(39) + tedge} 0 {change(40)} 0
+ {change(40) + tedge} {vdd} {change(41)} {vdd} {change(41) + tedge} 0 {change(42)} 0
+ {change(42) + tedge} {vdd} {change(43)} {vdd} {change(43) + tedge} 0 {change(44)} 0
+ {change(44) + tedge} {vdd} {change(45)} {vdd} {change(45) + tedge} 0 {change(46)} 0
+ {change(46) + tedge} {vdd} {change(47)} {vdd} {change(47) + tedge} 0 {change(64)} 0
+ {change(64) + tedge} {vdd} {change(65)} {vdd} {change(65) + tedge} 0)
vd2 d2_s 0 pwl(0 0 {change(0)} 0 {change(0) + tedge} {vdd} {change(1)} {vdd}
+ {change(1) + tedge} 0 {change(2)} 0 {change(2) + tedge} {vdd} {change(3)} {vdd}
+ {change(3) + tedge} 0 {change(4)} 0 {change(4) + tedge} {vdd} {change(5)} {vdd}
+ {change(5) + tedge} 0 {change(6)} 0 {change(6) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(8)} 0 {change(8) + tedge} {vdd} {change(9)} {vdd}
+ {change(9) + tedge} 0 {change(10)} 0 {change(10) + tedge} {vdd} {change(11)} {vdd}
+ {change(11) + tedge} 0 {change(12)} 0 {change(12) + tedge} {vdd} {change(13)} {vdd}
+ {change(13) + tedge} 0 {change(14)} 0 {change(14) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0 {change(31)} 0 {change(31) + tedge} {vdd} {change(32)} {vdd}
+ {change(32) + tedge} 0 {change(33)} 0 {change(33) + tedge} {vdd} {change(34)} {vdd}
+ {change(34) + tedge} 0 {change(35)} 0 {change(35) + tedge} {vdd} {change(36)} {vdd}
+ {change(36) + tedge} 0 {change(37)} 0 {change(37) + tedge} {vdd} {change(38)} {vdd}
+ {change(38) + tedge} 0 {change(39)} 0 {change(39) + tedge} {vdd} {change(40)} {vdd}
+ {change(40) + tedge} 0 {change(41)} 0 {change(41) + tedge} {vdd} {change(42)} {vdd}
+ {change(42) + tedge} 0 {change(43)} 0 {change(43) + tedge} {vdd} {change(44)} {vdd}
+ {change(44) + tedge} 0 {change(45)} 0 {change(45) + tedge} {vdd} {change(46)} {vdd}
+ {change(46) + tedge} 0 {change(65)} 0 {change(65) + tedge} {vdd} {change(66)} {vdd}
+ {change(66) + tedge} 0)
vd3 d3_s 0 pwl(0 {vdd} {change(0)} {vdd} {change(0) + tedge} 0 {change(1)} 0
+ {change(1) + tedge} {vdd} {change(2)} {vdd} {change(2) + tedge} 0 {change(3)} 0
+ {change(3) + tedge} {vdd} {change(4)} {vdd} {change(4) + tedge} 0 {change(5)} 0
+ {change(5) + tedge} {vdd} {change(6)} {vdd} {change(6) + tedge} 0 {change(7)} 0
+ {change(7) + tedge} {vdd} {change(8)} {vdd} {change(8) + tedge} 0 {change(9)} 0
+ {change(9) + tedge} {vdd} {change(10)} {vdd} {change(10) + tedge} 0 {change(11)} 0
+ {change(11) + tedge} {vdd} {change(12)} {vdd} {change(12) + tedge} 0 {change(13)} 0
+ {change(13) + tedge} {vdd} {change(14)} {vdd} {change(14) + tedge} 0 {change(32)} 0
+ {change(32) + tedge} {vdd} {change(33)} {vdd} {change(33) + tedge} 0 {change(34)} 0
+ {change(34) + tedge} {vdd} {change(35)} {vdd} {change(35) + tedge} 0 {change(36)} 0
+ {change(36) + tedge} {vdd} {change(37)} {vdd} {change(37) + tedge} 0 {change(38)} 0
+ {change(38) + tedge} {vdd} {change(39)} {vdd} {change(39) + tedge} 0 {change(40)} 0
+ {change(40) + tedge} {vdd} {change(41)} {vdd} {change(41) + tedge} 0 {change(42)} 0
+ {change(42) + tedge} {vdd} {change(43)} {vdd} {change(43) + tedge} 0 {change(44)} 0
+ {change(44) + tedge} {vdd} {change(45)} {vdd} {change(45) + tedge} 0 {change(46)} 0
+ {change(46) + tedge} {vdd} {change(47)} {vdd} {change(47) + tedge} 0 {change(66)} 0
+ {change(66) + tedge} {vdd} {change(67)} {vdd} {change(67) + tedge} 0)
vd4 d4_s 0 pwl(0 0 {change(0)} 0 {change(0) + tedge} {vdd} {change(1)} {vdd}
+ {change(1) + tedge} 0 {change(2)} 0 {change(2) + tedge} {vdd} {change(3)} {vdd}
+ {change(3) + tedge} 0 {change(4)} 0 {change(4) + tedge} {vdd} {change(5)} {vdd}
+ {change(5) + tedge} 0 {change(6)} 0 {change(6) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(8)} 0 {change(8) + tedge} {vdd} {change(9)} {vdd}
+ {change(9) + tedge} 0 {change(10)} 0 {change(10) + tedge} {vdd} {change(11)} {vdd}
+ {change(11) + tedge} 0 {change(12)} 0 {change(12) + tedge} {vdd} {change(13)} {vdd}
+ {change(13) + tedge} 0 {change(14)} 0 {change(14) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0 {change(31)} 0 {change(31) + tedge} {vdd} {change(32)} {vdd}
+ {change(32) + tedge} 0 {change(33)} 0 {change(33) + tedge} {vdd} {change(34)} {vdd}
+ {change(34) + tedge} 0 {change(35)} 0 {change(35) + tedge} {vdd} {change(36)} {vdd}
+ {change(36) + tedge} 0 {change(37)} 0 {change(37) + tedge} {vdd} {change(38)} {vdd}
+ {change(38) + tedge} 0 {change(39)} 0 {change(39) + tedge} {vdd} {change(40)} {vdd}
+ {change(40) + tedge} 0 {change(41)} 0 {change(41) + tedge} {vdd} {change(42)} {vdd}
+ {change(42) + tedge} 0 {change(43)} 0 {change(43) + tedge} {vdd} {change(44)} {vdd}
+ {change(44) + tedge} 0 {change(45)} 0 {change(45) + tedge} {vdd} {change(46)} {vdd}
+ {change(46) + tedge} 0 {change(67)} 0 {change(67) + tedge} {vdd} {change(68)} {vdd}
+ {change(68) + tedge} 0)
vd5 d5_s 0 pwl(0 {vdd} {change(0)} {vdd} {change(0) + tedge} 0 {change(1)} 0
+ {change(1) + tedge} {vdd} {change(2)} {vdd} {change(2) + tedge} 0 {change(3)} 0
+ {change(3) + tedge} {vdd} {change(4)} {vdd} {change(4) + tedge} 0 {change(5)} 0
+ {change(5) + tedge} {vdd} {change(6)} {vdd} {change(6) + tedge} 0 {change(7)} 0
+ {change(7) + tedge} {vdd} {change(8)} {vdd} {change(8) + tedge} 0 {change(9)} 0
+ {change(9) + tedge} {vdd} {change(10)} {vdd} {change(10) + tedge} 0 {change(11)} 0
+ {change(11) + tedge} {vdd} {change(12)} {vdd} {change(12) + tedge} 0 {change(13)} 0
+ {change(13) + tedge} {vdd} {change(14)} {vdd} {change(14) + tedge} 0 {change(32)} 0
+ {change(32) + tedge} {vdd} {change(33)} {vdd} {change(33) + tedge} 0 {change(34)} 0
+ {change(34) + tedge} {vdd} {change(35)} {vdd} {change(35) + tedge} 0 {change(36)} 0
+ {change(36) + tedge} {vdd} {change(37)} {vdd} {change(37) + tedge} 0 {change(38)} 0
+ {change(38) + tedge} {vdd} {change(39)} {vdd} {change(39) + tedge} 0 {change(40)} 0
+ {change(40) + tedge} {vdd} {change(41)} {vdd} {change(41) + tedge} 0 {change(42)} 0
+ {change(42) + tedge} {vdd} {change(43)} {vdd} {change(43) + tedge} 0 {change(44)} 0
+ {change(44) + tedge} {vdd} {change(45)} {vdd} {change(45) + tedge} 0 {change(46)} 0
+ {change(46) + tedge} {vdd} {change(47)} {vdd} {change(47) + tedge} 0 {change(68)} 0
+ {change(68) + tedge} {vdd} {change(69)} {vdd} {change(69) + tedge} 0)
vd6 d6_s 0 pwl(0 0 {change(0)} 0 {change(0) + tedge} {vdd} {change(1)} {vdd}
+ {change(1) + tedge} 0 {change(2)} 0 {change(2) + tedge} {vdd} {change(3)} {vdd}
+ {change(3) + tedge} 0 {change(4)} 0 {change(4) + tedge} {vdd} {change(5)} {vdd}
+ {change(5) + tedge} 0 {change(6)} 0 {change(6) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(8)} 0 {change(8) + tedge} {vdd} {change(9)} {vdd}
+ {change(9) + tedge} 0 {change(10)} 0 {change(10) + tedge} {vdd} {change(11)} {vdd}
+ {change(11) + tedge} 0 {change(12)} 0 {change(12) + tedge} {vdd} {change(13)} {vdd}
+ {change(13) + tedge} 0 {change(14)} 0 {change(14) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0 {change(31)} 0 {change(31) + tedge} {vdd} {change(32)} {vdd}
+ {change(32) + tedge} 0 {change(33)} 0 {change(33) + tedge} {vdd} {change(34)} {vdd}
+ {change(34) + tedge} 0 {change(35)} 0 {change(35) + tedge} {vdd} {change(36)} {vdd}
+ {change(36) + tedge} 0 {change(37)} 0 {change(37) + tedge} {vdd} {change(38)} {vdd}
+ {change(38) + tedge} 0 {change(39)} 0 {change(39) + tedge} {vdd} {change(40)} {vdd}
+ {change(40) + tedge} 0 {change(41)} 0 {change(41) + tedge} {vdd} {change(42)} {vdd}
+ {change(42) + tedge} 0 {change(43)} 0 {change(43) + tedge} {vdd} {change(44)} {vdd}
+ {change(44) + tedge} 0 {change(45)} 0 {change(45) + tedge} {vdd} {change(46)} {vdd}
+ {change(46) + tedge} 0 {change(69)} 0 {change(69) + tedge} {vdd} {change(70)} {vdd}
+ {change(70) + tedge} 0)
vd7 d7_s 0 pwl(0 {vdd} {change(0)} {vdd} {change(0) + tedge} 0 {change(1)} 0
+ {change(1) + tedge} {vdd} {change(2)} {vdd} {change(2) + tedge} 0 {change(3)} 0
+ {change(3) + tedge} {vdd} {change(4)} {vdd} {change(4) + tedge} 0 {change(5)} 0
+ {change(5) + tedge} {vdd} {change(6)} {vdd} {change(6) + tedge} 0 {change(7)} 0
+ {change(7) + tedge} {vdd} {change(8)} {vdd} {change(8) + tedge} 0 {change(9)} 0
+ {change(9) + tedge} {vdd} {change(10)} {vdd} {change(10) + tedge} 0 {change(11)} 0
+ {change(11) + tedge} {vdd} {change(12)} {vdd} {change(12) + tedge} 0 {change(13)} 0
+ {change(13) + tedge} {vdd} {change(14)} {vdd} {change(14) + tedge} 0 {change(32)} 0
+ {change(32) + tedge} {vdd} {change(33)} {vdd} {change(33) + tedge} 0 {change(34)} 0
+ {change(34) + tedge} {vdd} {change(35)} {vdd} {change(35) + tedge} 0 {change(36)} 0
+ {change(36) + tedge} {vdd} {change(37)} {vdd} {change(37) + tedge} 0 {change(38)} 0
+ {change(38) + tedge} {vdd} {change(39)} {vdd} {change(39) + tedge} 0 {change(40)} 0
+ {change(40) + tedge} {vdd} {change(41)} {vdd} {change(41) + tedge} 0 {change(42)} 0
+ {change(42) + tedge} {vdd} {change(43)} {vdd} {change(43) + tedge} 0 {change(44)} 0
+ {change(44) + tedge} {vdd} {change(45)} {vdd} {change(45) + tedge} 0 {change(46)} 0
+ {change(46) + tedge} {vdd} {change(47)} {vdd} {change(47) + tedge} 0 {change(70)} 0
+ {change(70) + tedge} {vdd} {change(71)} {vdd} {change(71) + tedge} 0)
vd8 d8_s 0 pwl(0 0 {change(0)} 0 {change(0) + tedge} {vdd} {change(1)} {vdd}
+ {change(1) + tedge} 0 {change(2)} 0 {change(2) + tedge} {vdd} {change(3)} {vdd}
+ {change(3) + tedge} 0 {change(4)} 0 {change(4) + tedge} {vdd} {change(5)} {vdd}
+ {change(5) + tedge} 0 {change(6)} 0 {change(6) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(8)} 0 {change(8) + tedge} {vdd} {change(9)} {vdd}
+ {change(9) + tedge} 0 {change(10)} 0 {change(10) + tedge} {vdd} {change(11)} {vdd}
+ {change(11) + tedge} 0 {change(12)} 0 {change(12) + tedge} {vdd} {change(13)} {vdd}
+ {change(13) + tedge} 0 {change(14)} 0 {change(14) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0 {change(31)} 0 {change(31) + tedge} {vdd} {change(32)} {vdd}
+ {change(32) + tedge} 0 {change(33)} 0 {change(33) + tedge} {vdd} {change(34)} {vdd}
+ {change(34) + tedge} 0 {change(35)} 0 {change(35) + tedge} {vdd} {change(36)} {vdd}
+ {change(36) + tedge} 0 {change(37)} 0 {change(37) + tedge} {vdd} {change(38)} {vdd}
+ {change(38) + tedge} 0 {change(39)} 0 {change(39) + tedge} {vdd} {change(40)} {vdd}
+ {change(40) + tedge} 0 {change(41)} 0 {change(41) + tedge} {vdd} {change(42)} {vdd}
+ {change(42) + tedge} 0 {change(43)} 0 {change(43) + tedge} {vdd} {change(44)} {vdd}
+ {change(44) + tedge} 0 {change(45)} 0 {change(45) + tedge} {vdd} {change(46)} {vdd}
+ {change(46) + tedge} 0 {change(71)} 0 {change(71) + tedge} {vdd} {change(72)} {vdd}
+ {change(72) + tedge} 0)
vd9 d9_s 0 pwl(0 {vdd} {change(0)} {vdd} {change(0) + tedge} 0 {change(1)} 0
+ {change(1) + tedge} {vdd} {change(2)} {vdd} {change(2) + tedge} 0 {change(3)} 0
+ {change(3) + tedge} {vdd} {change(4)} {vdd} {change(4) + tedge} 0 {change(5)} 0
+ {change(5) + tedge} {vdd} {change(6)} {vdd} {change(6) + tedge} 0 {change(7)} 0
+ {change(7) + tedge} {vdd} {change(8)} {vdd} {change(8) + tedge} 0 {change(9)} 0
+ {change(9) + tedge} {vdd} {change(10)} {vdd} {change(10) + tedge} 0 {change(11)} 0
+ {change(11) + tedge} {vdd} {change(12)} {vdd} {change(12) + tedge} 0 {change(13)} 0
+ {change(13) + tedge} {vdd} {change(14)} {vdd} {change(14) + tedge} 0 {change(32)} 0
+ {change(32) + tedge} {vdd} {change(33)} {vdd} {change(33) + tedge} 0 {change(34)} 0
+ {change(34) + tedge} {vdd} {change(35)} {vdd} {change(35) + tedge} 0 {change(36)} 0
+ {change(36) + tedge} {vdd} {change(37)} {vdd} {change(37) + tedge} 0 {change(38)} 0
+ {change(38) + tedge} {vdd} {change(39)} {vdd} {change(39) + tedge} 0 {change(40)} 0
+ {change(40) + tedge} {vdd} {change(41)} {vdd} {change(41) + tedge} 0 {change(42)} 0
+ {change(42) + tedge} {vdd} {change(43)} {vdd} {change(43) + tedge} 0 {change(44)} 0
+ {change(44) + tedge} {vdd} {change(45)} {vdd} {change(45) + tedge} 0 {change(46)} 0
+ {change(46) + tedge} {vdd} {change(47)} {vdd} {change(47) + tedge} 0 {change(72)} 0
+ {change(72) + tedge} {vdd} {change(73)} {vdd} {change(73) + tedge} 0)
vd10 d10_s 0 pwl(0 0 {change(0)} 0 {change(0) + tedge} {vdd} {change(1)} {vdd}
+ {change(1) + tedge} 0 {change(2)} 0 {change(2) + tedge} {vdd} {change(3)} {vdd}
+ {change(3) + tedge} 0 {change(4)} 0 {change(4) + tedge} {vdd} {change(5)} {vdd}
+ {change(5) + tedge} 0 {change(6)} 0 {change(6) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(8)} 0 {change(8) + tedge} {vdd} {change(9)} {vdd}
+ {change(9) + tedge} 0 {change(10)} 0 {change(10) + tedge} {vdd} {change(11)} {vdd}
+ {change(11) + tedge} 0 {change(12)} 0 {change(12) + tedge} {vdd} {change(13)} {vdd}
+ {change(13) + tedge} 0 {change(14)} 0 {change(14) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0 {change(31)} 0 {change(31) + tedge} {vdd} {change(32)} {vdd}
+ {change(32) + tedge} 0 {change(33)} 0 {change(33) + tedge} {vdd} {change(34)} {vdd}
+ {change(34) + tedge} 0 {change(35)} 0 {change(35) + tedge} {vdd} {change(36)} {vdd}
+ {change(36) + tedge} 0 {change(37)} 0 {change(37) + tedge} {vdd} {change(38)} {vdd}
+ {change(38) + tedge} 0 {change(39)} 0 {change(39) + tedge} {vdd} {change(40)} {vdd}
+ {change(40) + tedge} 0 {change(41)} 0 {change(41) + tedge} {vdd} {change(42)} {vdd}
+ {change(42) + tedge} 0 {change(43)} 0 {change(43) + tedge} {vdd} {change(44)} {vdd}
+ {change(44) + tedge} 0 {change(45)} 0 {change(45) + tedge} {vdd} {change(46)} {vdd}
+ {change(46) + tedge} 0 {change(73)} 0 {change(73) + tedge} {vdd} {change(74)} {vdd}
+ {change(74) + tedge} 0)
vd11 d11_s 0 pwl(0 {vdd} {change(0)} {vdd} {change(0) + tedge} 0 {change(1)} 0
+ {change(1) + tedge} {vdd} {change(2)} {vdd} {change(2) + tedge} 0 {change(3)} 0
+ {change(3) + tedge} {vdd} {change(4)} {vdd} {change(4) + tedge} 0 {change(5)} 0
+ {change(5) + tedge} {vdd} {change(6)} {vdd} {change(6) + tedge} 0 {change(7)} 0
+ {change(7) + tedge} {vdd} {change(8)} {vdd} {change(8) + tedge} 0 {change(9)} 0
+ {change(9) + tedge} {vdd} {change(10)} {vdd} {change(10) + tedge} 0 {change(11)} 0
+ {change(11) + tedge} {vdd} {change(12)} {vdd} {change(12) + tedge} 0 {change(13)} 0
+ {change(13) + tedge} {vdd} {change(14)} {vdd} {change(14) + tedge} 0 {change(32)} 0
+ {change(32) + tedge} {vdd} {change(33)} {vdd} {change(33) + tedge} 0 {change(34)} 0
+ {change(34) + tedge} {vdd} {change(35)} {vdd} {change(35) + tedge} 0 {change(36)} 0
+ {change(36) + tedge} {vdd} {change(37)} {vdd} {change(37) + tedge} 0 {change(38)} 0
+ {change(38) + tedge} {vdd} {change(39)} {vdd} {change(39) + tedge} 0 {change(40)} 0
+ {change(40) + tedge} {vdd} {change(41)} {vdd} {change(41) + tedge} 0 {change(42)} 0
+ {change(42) + tedge} {vdd} {change(43)} {vdd} {change(43) + tedge} 0 {change(44)} 0
+ {change(44) + tedge} {vdd} {change(45)} {vdd} {change(45) + tedge} 0 {change(46)} 0
+ {change(46) + tedge} {vdd} {change(47)} {vdd} {change(47) + tedge} 0 {change(74)} 0
+ {change(74) + tedge} {vdd} {change(75)} {vdd} {change(75) + tedge} 0)
vd12 d12_s 0 pwl(0 0 {change(0)} 0 {change(0) + tedge} {vdd} {change(1)} {vdd}
+ {change(1) + tedge} 0 {change(2)} 0 {change(2) + tedge} {vdd} {change(3)} {vdd}
+ {change(3) + tedge} 0 {change(4)} 0 {change(4) + tedge} {vdd} {change(5)} {vdd}
+ {change(5) + tedge} 0 {change(6)} 0 {change(6) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(8)} 0 {change(8) + tedge} {vdd} {change(9)} {vdd}
+ {change(9) + tedge} 0 {change(10)} 0 {change(10) + tedge} {vdd} {change(11)} {vdd}
+ {change(11) + tedge} 0 {change(12)} 0 {change(12) + tedge} {vdd} {change(13)} {vdd}
+ {change(13) + tedge} 0 {change(14)} 0 {change(14) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0 {change(31)} 0 {change(31) + tedge} {vdd} {change(32)} {vdd}
+ {change(32) + tedge} 0 {change(33)} 0 {change(33) + tedge} {vdd} {change(34)} {vdd}
+ {change(34) + tedge} 0 {change(35)} 0 {change(35) + tedge} {vdd} {change(36)} {vdd}
+ {change(36) + tedge} 0 {change(37)} 0 {change(37) + tedge} {vdd} {change(38)} {vdd}
+ {change(38) + tedge} 0 {change(39)} 0 {change(39) + tedge} {vdd} {change(40)} {vdd}
+ {change(40) + tedge} 0 {change(41)} 0 {change(41) + tedge} {vdd} {change(42)} {vdd}
+ {change(42) + tedge} 0 {change(43)} 0 {change(43) + tedge} {vdd} {change(44)} {vdd}
+ {change(44) + tedge} 0 {change(45)} 0 {change(45) + tedge} {vdd} {change(46)} {vdd}
+ {change(46) + tedge} 0 {change(75)} 0 {change(75) + tedge} {vdd} {change(76)} {vdd}
+ {change(76) + tedge} 0)
vd13 d13_s 0 pwl(0 {vdd} {change(0)} {vdd} {change(0) + tedge} 0 {change(1)} 0
+ {change(1) + tedge} {vdd} {change(2)} {vdd} {change(2) + tedge} 0 {change(3)} 0
+ {change(3) + tedge} {vdd} {change(4)} {vdd} {change(4) + tedge} 0 {change(5)} 0
+ {change(5) + tedge} {vdd} {change(6)} {vdd} {change(6) + tedge} 0 {change(7)} 0
+ {change(7) + tedge} {vdd} {change(8)} {vdd} {change(8) + tedge} 0 {change(9)} 0
+ {change(9) + tedge} {vdd} {change(10)} {vdd} {change(10) + tedge} 0 {change(11)} 0
+ {change(11) + tedge} {vdd} {change(12)} {vdd} {change(12) + tedge} 0 {change(13)} 0
+ {change(13) + tedge} {vdd} {change(14)} {vdd} {change(14) + tedge} 0 {change(32)} 0
+ {change(32) + tedge} {vdd} {change(33)} {vdd} {change(33) + tedge} 0 {change(34)} 0
+ {change(34) + tedge} {vdd} {change(35)} {vdd} {change(35) + tedge} 0 {change(36)} 0
+ {change(36) + tedge} {vdd} {change(37)} {vdd} {change(37) + tedge} 0 {change(38)} 0
+ {change(38) + tedge} {vdd} {change(39)} {vdd} {change(39) + tedge} 0 {change(40)} 0
+ {change(40) + tedge} {vdd} {change(41)} {vdd} {change(41) + tedge} 0 {change(42)} 0
+ {change(42) + tedge} {vdd} {change(43)} {vdd} {change(43) + tedge} 0 {change(44)} 0
+ {change(44) + tedge} {vdd} {change(45)} {vdd} {change(45) + tedge} 0 {change(46)} 0
+ {change(46) + tedge} {vdd} {change(47)} {vdd} {change(47) + tedge} 0 {change(76)} 0
+ {change(76) + tedge} {vdd} {change(77)} {vdd} {change(77) + tedge} 0)
vd14 d14_s 0 pwl(0 0 {change(0)} 0 {change(0) + tedge} {vdd} {change(1)} {vdd}
+ {change(1) + tedge} 0 {change(2)} 0 {change(2) + tedge} {vdd} {change(3)} {vdd}
+ {change(3) + tedge} 0 {change(4)} 0 {change(4) + tedge} {vdd} {change(5)} {vdd}
+ {change(5) + tedge} 0 {change(6)} 0 {change(6) + tedge} {vdd} {change(7)} {vdd}
+ {change(7) + tedge} 0 {change(8)} 0 {change(8) + tedge} {vdd} {change(9)} {vdd}
+ {change(9) + tedge} 0 {change(10)} 0 {change(10) + tedge} {vdd} {change(11)} {vdd}
+ {change(11) + tedge} 0 {change(12)} 0 {change(12) + tedge} {vdd} {change(13)} {vdd}
+ {change(13) + tedge} 0 {change(14)} 0 {change(14) + tedge} {vdd} {change(15)} {vdd}
+ {change(15) + tedge} 0 {change(31)} 0 {change(31) + tedge} {vdd} {change(32)} {vdd}
+ {change(32) + tedge} 0 {change(33)} 0 {change(33) + tedge} {vdd} {change(34)} {vdd}
+ {change(34) + tedge} 0 {change(35)} 0 {change(35) + tedge} {vdd} {change(36)} {vdd}
+ {change(36) + tedge} 0 {change(37)} 0 {change(37) + tedge} {vdd} {change(38)} {vdd}
+ {change(38) + tedge} 0 {change(39)} 0 {change(39) + tedge} {vdd} {change(40)} {vdd}
+ {change(40) + tedge} 0 {change(41)} 0 {change(41) + tedge} {vdd} {change(42)} {vdd}
+ {change(42) + tedge} 0 {change(43)} 0 {change(43) + tedge} {vdd} {change(44)} {vdd}
+ {change(44) + tedge} 0 {change(45)} 0 {change(45) + tedge} {vdd} {change(46)} {vdd}
+ {change(46) + tedge} 0 {change(77)} 0 {change(77) + tedge} {vdd} {change(78)} {vdd}
+ {change(78) + tedge} 0)
vd15 d15_s 0 pwl(0 {vdd} {change(0)} {vdd} {change(0) + tedge} 0 {change(1)} 0
+ {change(1) + tedge} {vdd} {change(2)} {vdd} {change(2) + tedge} 0 {change(3)} 0
+ {change(3) + tedge} {vdd} {change(4)} {vdd} {change(4) + tedge} 0 {change(5)} 0
+ {change(5) + tedge} {vdd} {change(6)} {vdd} {change(6) + tedge} 0 {change(7)} 0
+ {change(7) + tedge} {vdd} {change(8)} {vdd} {change(8) + tedge} 0 {change(9)} 0
+ {change(9) + tedge} {vdd} {change(10)} {vdd} {change(10) + tedge} 0 {change(11)} 0
+ {change(11) + tedge} {vdd} {change(12)} {vdd} {change(12) + tedge} 0 {change(13)} 0
+ {change(13) + tedge} {vdd} {change(14)} {vdd} {change(14) + tedge} 0 {change(32)} 0
+ {change(32) + tedge} {vdd} {change(33)} {vdd} {change(33) + tedge} 0 {change(34)} 0
+ {change(34) + tedge} {vdd} {change(35)} {vdd} {change(35) + tedge} 0 {change(36)} 0
+ {change(36) + tedge} {vdd} {change(37)} {vdd} {change(37) + tedge} 0 {change(38)} 0
+ {change(38) + tedge} {vdd} {change(39)} {vdd} {change(39) + tedge} 0 {change(40)} 0
+ {change(40) + tedge} {vdd} {change(41)} {vdd} {change(41) + tedge} 0 {change(42)} 0
+ {change(42) + tedge} {vdd} {change(43)} {vdd} {change(43) + tedge} 0 {change(44)} 0
+ {change(44) + tedge} {vdd} {change(45)} {vdd} {change(45) + tedge} 0 {change(46)} 0
+ {change(46) + tedge} {vdd} {change(47)} {vdd} {change(47) + tedge} 0 {change(78)} 0
+ {change(78) + tedge} {vdd} {change(79)} {vdd} {change(79) + tedge} 0)
