.subckt dac REFP REFN UPP DNP UPN DNN UR8 UR7 UR6 UR5 UR4 UR3 UR2 UR1 UR0 UC7 UC6 UC5 UC4 UC3 UC2 UC1 UC0
+ DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 VDD VB VSS

* LADDER
* Taps T1 to T63 are named nodes. Tap 0 is the REFN pin and tap 64 the REFP pin.
XU0A REFN T1 VSS sky130_fd_pr__res_high_po w=5.73 l=5 ; l=5 holds unit sigma near 0.27 % at 5.7 kOhm end to end
XU0B REFN T1 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU0C REFN T1 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU0D REFN T1 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU1A T1 T2 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU1B T1 T2 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU1C T1 T2 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU1D T1 T2 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU2A T2 T3 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU2B T2 T3 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU2C T2 T3 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU2D T2 T3 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU3A T3 T4 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU3B T3 T4 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU3C T3 T4 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU3D T3 T4 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU4A T4 T5 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU4B T4 T5 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU4C T4 T5 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU4D T4 T5 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU5A T5 T6 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU5B T5 T6 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU5C T5 T6 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU5D T5 T6 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU6A T6 T7 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU6B T6 T7 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU6C T6 T7 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU6D T6 T7 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU7A T7 T8 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU7B T7 T8 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU7C T7 T8 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU7D T7 T8 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU8A T8 T9 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU8B T8 T9 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU8C T8 T9 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU8D T8 T9 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU9A T9 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU9B T9 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU9C T9 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU9D T9 T10 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU10A T10 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU10B T10 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU10C T10 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU10D T10 T11 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU11A T11 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU11B T11 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU11C T11 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU11D T11 T12 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU12A T12 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU12B T12 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU12C T12 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU12D T12 T13 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU13A T13 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU13B T13 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU13C T13 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU13D T13 T14 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU14A T14 T15 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU14B T14 T15 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU14C T14 T15 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU14D T14 T15 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU15A T15 T16 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU15B T15 T16 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU15C T15 T16 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU15D T15 T16 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU16A T16 T17 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU16B T16 T17 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU16C T16 T17 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU16D T16 T17 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU17A T17 T18 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU17B T17 T18 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU17C T17 T18 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU17D T17 T18 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU18A T18 T19 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU18B T18 T19 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU18C T18 T19 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU18D T18 T19 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU19A T19 T20 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU19B T19 T20 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU19C T19 T20 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU19D T19 T20 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU20A T20 T21 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU20B T20 T21 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU20C T20 T21 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU20D T20 T21 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU21A T21 T22 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU21B T21 T22 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU21C T21 T22 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU21D T21 T22 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU22A T22 T23 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU22B T22 T23 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU22C T22 T23 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU22D T22 T23 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU23A T23 T24 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU23B T23 T24 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU23C T23 T24 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU23D T23 T24 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU24A T24 T25 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU24B T24 T25 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU24C T24 T25 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU24D T24 T25 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU25A T25 T26 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU25B T25 T26 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU25C T25 T26 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU25D T25 T26 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU26A T26 T27 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU26B T26 T27 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU26C T26 T27 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU26D T26 T27 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU27A T27 T28 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU27B T27 T28 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU27C T27 T28 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU27D T27 T28 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU28A T28 T29 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU28B T28 T29 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU28C T28 T29 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU28D T28 T29 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU29A T29 T30 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU29B T29 T30 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU29C T29 T30 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU29D T29 T30 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU30A T30 T31 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU30B T30 T31 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU30C T30 T31 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU30D T30 T31 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU31A T31 T32 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU31B T31 T32 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU31C T31 T32 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU31D T31 T32 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU32A T32 T33 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU32B T32 T33 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU32C T32 T33 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU32D T32 T33 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU33A T33 T34 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU33B T33 T34 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU33C T33 T34 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU33D T33 T34 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU34A T34 T35 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU34B T34 T35 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU34C T34 T35 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU34D T34 T35 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU35A T35 T36 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU35B T35 T36 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU35C T35 T36 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU35D T35 T36 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU36A T36 T37 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU36B T36 T37 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU36C T36 T37 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU36D T36 T37 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU37A T37 T38 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU37B T37 T38 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU37C T37 T38 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU37D T37 T38 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU38A T38 T39 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU38B T38 T39 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU38C T38 T39 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU38D T38 T39 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU39A T39 T40 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU39B T39 T40 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU39C T39 T40 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU39D T39 T40 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU40A T40 T41 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU40B T40 T41 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU40C T40 T41 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU40D T40 T41 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU41A T41 T42 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU41B T41 T42 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU41C T41 T42 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU41D T41 T42 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU42A T42 T43 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU42B T42 T43 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU42C T42 T43 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU42D T42 T43 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU43A T43 T44 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU43B T43 T44 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU43C T43 T44 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU43D T43 T44 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU44A T44 T45 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU44B T44 T45 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU44C T44 T45 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU44D T44 T45 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU45A T45 T46 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU45B T45 T46 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU45C T45 T46 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU45D T45 T46 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU46A T46 T47 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU46B T46 T47 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU46C T46 T47 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU46D T46 T47 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU47A T47 T48 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU47B T47 T48 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU47C T47 T48 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU47D T47 T48 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU48A T48 T49 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU48B T48 T49 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU48C T48 T49 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU48D T48 T49 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU49A T49 T50 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU49B T49 T50 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU49C T49 T50 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU49D T49 T50 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU50A T50 T51 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU50B T50 T51 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU50C T50 T51 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU50D T50 T51 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU51A T51 T52 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU51B T51 T52 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU51C T51 T52 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU51D T51 T52 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU52A T52 T53 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU52B T52 T53 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU52C T52 T53 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU52D T52 T53 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU53A T53 T54 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU53B T53 T54 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU53C T53 T54 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU53D T53 T54 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU54A T54 T55 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU54B T54 T55 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU54C T54 T55 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU54D T54 T55 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU55A T55 T56 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU55B T55 T56 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU55C T55 T56 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU55D T55 T56 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU56A T56 T57 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU56B T56 T57 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU56C T56 T57 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU56D T56 T57 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU57A T57 T58 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU57B T57 T58 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU57C T57 T58 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU57D T57 T58 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU58A T58 T59 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU58B T58 T59 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU58C T58 T59 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU58D T58 T59 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU59A T59 T60 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU59B T59 T60 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU59C T59 T60 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU59D T59 T60 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU60A T60 T61 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU60B T60 T61 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU60C T60 T61 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU60D T60 T61 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU61A T61 T62 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU61B T61 T62 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU61C T61 T62 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU61D T61 T62 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU62A T62 T63 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU62B T62 T63 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU62C T62 T63 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU62D T62 T63 VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU63A T63 REFP VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU63B T63 REFP VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU63C T63 REFP VSS sky130_fd_pr__res_high_po w=5.73 l=5
XU63D T63 REFP VSS sky130_fd_pr__res_high_po w=5.73 l=5

* SELECT LEVEL SHIFTERS
* A column select drives 16 or 18 switch gates, a row select two, so the columns take the stronger cell.
XLUR0 UR0 UR0H VDD VB VSS lvlshift
XLUR1 UR1 UR1H VDD VB VSS lvlshift
XLUR2 UR2 UR2H VDD VB VSS lvlshift
XLUR3 UR3 UR3H VDD VB VSS lvlshift
XLUR4 UR4 UR4H VDD VB VSS lvlshift
XLUR5 UR5 UR5H VDD VB VSS lvlshift
XLUR6 UR6 UR6H VDD VB VSS lvlshift
XLUR7 UR7 UR7H VDD VB VSS lvlshift
XLUR8 UR8 UR8H VDD VB VSS lvlshift
XLUC0 UC0 UC0H VDD VB VSS lvlshift_column
XLUC1 UC1 UC1H VDD VB VSS lvlshift_column
XLUC2 UC2 UC2H VDD VB VSS lvlshift_column
XLUC3 UC3 UC3H VDD VB VSS lvlshift_column
XLUC4 UC4 UC4H VDD VB VSS lvlshift_column
XLUC5 UC5 UC5H VDD VB VSS lvlshift_column
XLUC6 UC6 UC6H VDD VB VSS lvlshift_column
XLUC7 UC7 UC7H VDD VB VSS lvlshift_column
XLDR0 DR0 DR0H VDD VB VSS lvlshift
XLDR1 DR1 DR1H VDD VB VSS lvlshift
XLDR2 DR2 DR2H VDD VB VSS lvlshift
XLDR3 DR3 DR3H VDD VB VSS lvlshift
XLDR4 DR4 DR4H VDD VB VSS lvlshift
XLDR5 DR5 DR5H VDD VB VSS lvlshift
XLDR6 DR6 DR6H VDD VB VSS lvlshift
XLDR7 DR7 DR7H VDD VB VSS lvlshift
XLDR8 DR8 DR8H VDD VB VSS lvlshift
XLDC0 DC0 DC0H VDD VB VSS lvlshift_column
XLDC1 DC1 DC1H VDD VB VSS lvlshift_column
XLDC2 DC2 DC2H VDD VB VSS lvlshift_column
XLDC3 DC3 DC3H VDD VB VSS lvlshift_column
XLDC4 DC4 DC4H VDD VB VSS lvlshift_column
XLDC5 DC5 DC5H VDD VB VSS lvlshift_column
XLDC6 DC6 DC6H VDD VB VSS lvlshift_column
XLDC7 DC7 DC7H VDD VB VSS lvlshift_column

* UP BUS, P SIDE
XCOLUPP0 UPPR0 UC0H REFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25 ; column and row give 0.77 kOhm at 1.4 V, slow_cold, VB 3.04 V
XCOLUPP1 UPPR0 UC1H T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP2 UPPR0 UC2H T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP3 UPPR0 UC3H T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP4 UPPR0 UC4H T4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP5 UPPR0 UC5H T5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP6 UPPR0 UC6H T6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP7 UPPR0 UC7H T7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPP0 UPP UR0H UPPR0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPP8 UPPR1 UC0H T8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP9 UPPR1 UC1H T9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP10 UPPR1 UC2H T10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP11 UPPR1 UC3H T11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP12 UPPR1 UC4H T12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP13 UPPR1 UC5H T13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP14 UPPR1 UC6H T14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP15 UPPR1 UC7H T15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPP1 UPP UR1H UPPR1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPP16 UPPR2 UC0H T16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP17 UPPR2 UC1H T17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP18 UPPR2 UC2H T18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP19 UPPR2 UC3H T19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP20 UPPR2 UC4H T20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP21 UPPR2 UC5H T21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP22 UPPR2 UC6H T22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP23 UPPR2 UC7H T23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPP2 UPP UR2H UPPR2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPP24 UPPR3 UC0H T24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP25 UPPR3 UC1H T25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP26 UPPR3 UC2H T26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP27 UPPR3 UC3H T27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP28 UPPR3 UC4H T28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP29 UPPR3 UC5H T29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP30 UPPR3 UC6H T30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP31 UPPR3 UC7H T31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPP3 UPP UR3H UPPR3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPP32 UPPR4 UC0H T32 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP33 UPPR4 UC1H T33 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP34 UPPR4 UC2H T34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP35 UPPR4 UC3H T35 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP36 UPPR4 UC4H T36 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP37 UPPR4 UC5H T37 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP38 UPPR4 UC6H T38 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP39 UPPR4 UC7H T39 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPP4 UPP UR4H UPPR4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPP40 UPPR5 UC0H T40 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP41 UPPR5 UC1H T41 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP42 UPPR5 UC2H T42 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP43 UPPR5 UC3H T43 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP44 UPPR5 UC4H T44 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP45 UPPR5 UC5H T45 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP46 UPPR5 UC6H T46 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP47 UPPR5 UC7H T47 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPP5 UPP UR5H UPPR5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPP48 UPPR6 UC0H T48 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP49 UPPR6 UC1H T49 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP50 UPPR6 UC2H T50 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP51 UPPR6 UC3H T51 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP52 UPPR6 UC4H T52 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP53 UPPR6 UC5H T53 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP54 UPPR6 UC6H T54 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP55 UPPR6 UC7H T55 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPP6 UPP UR6H UPPR6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPP56 UPPR7 UC0H T56 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP57 UPPR7 UC1H T57 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP58 UPPR7 UC2H T58 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP59 UPPR7 UC3H T59 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP60 UPPR7 UC4H T60 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP61 UPPR7 UC5H T61 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP62 UPPR7 UC6H T62 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPP63 UPPR7 UC7H T63 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPP7 UPP UR7H UPPR7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPP64 UPPR8 UC0H REFP VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPP8 UPP UR8H UPPR8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* UP BUS, N SIDE
* Wired by the mirror index. The select that reaches tap k on the P side reaches tap 64-k here.
XCOLUPN0 UPNR0 UC0H REFP VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN1 UPNR0 UC1H T63 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN2 UPNR0 UC2H T62 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN3 UPNR0 UC3H T61 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN4 UPNR0 UC4H T60 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN5 UPNR0 UC5H T59 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN6 UPNR0 UC6H T58 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN7 UPNR0 UC7H T57 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPN0 UPN UR0H UPNR0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPN8 UPNR1 UC0H T56 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN9 UPNR1 UC1H T55 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN10 UPNR1 UC2H T54 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN11 UPNR1 UC3H T53 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN12 UPNR1 UC4H T52 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN13 UPNR1 UC5H T51 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN14 UPNR1 UC6H T50 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN15 UPNR1 UC7H T49 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPN1 UPN UR1H UPNR1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPN16 UPNR2 UC0H T48 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN17 UPNR2 UC1H T47 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN18 UPNR2 UC2H T46 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN19 UPNR2 UC3H T45 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN20 UPNR2 UC4H T44 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN21 UPNR2 UC5H T43 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN22 UPNR2 UC6H T42 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN23 UPNR2 UC7H T41 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPN2 UPN UR2H UPNR2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPN24 UPNR3 UC0H T40 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN25 UPNR3 UC1H T39 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN26 UPNR3 UC2H T38 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN27 UPNR3 UC3H T37 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN28 UPNR3 UC4H T36 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN29 UPNR3 UC5H T35 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN30 UPNR3 UC6H T34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN31 UPNR3 UC7H T33 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPN3 UPN UR3H UPNR3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPN32 UPNR4 UC0H T32 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN33 UPNR4 UC1H T31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN34 UPNR4 UC2H T30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN35 UPNR4 UC3H T29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN36 UPNR4 UC4H T28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN37 UPNR4 UC5H T27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN38 UPNR4 UC6H T26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN39 UPNR4 UC7H T25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPN4 UPN UR4H UPNR4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPN40 UPNR5 UC0H T24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN41 UPNR5 UC1H T23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN42 UPNR5 UC2H T22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN43 UPNR5 UC3H T21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN44 UPNR5 UC4H T20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN45 UPNR5 UC5H T19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN46 UPNR5 UC6H T18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN47 UPNR5 UC7H T17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPN5 UPN UR5H UPNR5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPN48 UPNR6 UC0H T16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN49 UPNR6 UC1H T15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN50 UPNR6 UC2H T14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN51 UPNR6 UC3H T13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN52 UPNR6 UC4H T12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN53 UPNR6 UC5H T11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN54 UPNR6 UC6H T10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN55 UPNR6 UC7H T9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPN6 UPN UR6H UPNR6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPN56 UPNR7 UC0H T8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN57 UPNR7 UC1H T7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN58 UPNR7 UC2H T6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN59 UPNR7 UC3H T5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN60 UPNR7 UC4H T4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN61 UPNR7 UC5H T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN62 UPNR7 UC6H T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLUPN63 UPNR7 UC7H T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPN7 UPN UR7H UPNR7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLUPN64 UPNR8 UC0H REFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWUPN8 UPN UR8H UPNR8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* DOWN BUS, P SIDE
XCOLDNP0 DNPR0 DC0H REFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP1 DNPR0 DC1H T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP2 DNPR0 DC2H T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP3 DNPR0 DC3H T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP4 DNPR0 DC4H T4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP5 DNPR0 DC5H T5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP6 DNPR0 DC6H T6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP7 DNPR0 DC7H T7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNP0 DNP DR0H DNPR0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNP8 DNPR1 DC0H T8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP9 DNPR1 DC1H T9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP10 DNPR1 DC2H T10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP11 DNPR1 DC3H T11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP12 DNPR1 DC4H T12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP13 DNPR1 DC5H T13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP14 DNPR1 DC6H T14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP15 DNPR1 DC7H T15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNP1 DNP DR1H DNPR1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNP16 DNPR2 DC0H T16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP17 DNPR2 DC1H T17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP18 DNPR2 DC2H T18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP19 DNPR2 DC3H T19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP20 DNPR2 DC4H T20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP21 DNPR2 DC5H T21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP22 DNPR2 DC6H T22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP23 DNPR2 DC7H T23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNP2 DNP DR2H DNPR2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNP24 DNPR3 DC0H T24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP25 DNPR3 DC1H T25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP26 DNPR3 DC2H T26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP27 DNPR3 DC3H T27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP28 DNPR3 DC4H T28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP29 DNPR3 DC5H T29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP30 DNPR3 DC6H T30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP31 DNPR3 DC7H T31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNP3 DNP DR3H DNPR3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNP32 DNPR4 DC0H T32 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP33 DNPR4 DC1H T33 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP34 DNPR4 DC2H T34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP35 DNPR4 DC3H T35 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP36 DNPR4 DC4H T36 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP37 DNPR4 DC5H T37 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP38 DNPR4 DC6H T38 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP39 DNPR4 DC7H T39 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNP4 DNP DR4H DNPR4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNP40 DNPR5 DC0H T40 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP41 DNPR5 DC1H T41 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP42 DNPR5 DC2H T42 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP43 DNPR5 DC3H T43 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP44 DNPR5 DC4H T44 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP45 DNPR5 DC5H T45 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP46 DNPR5 DC6H T46 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP47 DNPR5 DC7H T47 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNP5 DNP DR5H DNPR5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNP48 DNPR6 DC0H T48 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP49 DNPR6 DC1H T49 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP50 DNPR6 DC2H T50 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP51 DNPR6 DC3H T51 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP52 DNPR6 DC4H T52 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP53 DNPR6 DC5H T53 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP54 DNPR6 DC6H T54 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP55 DNPR6 DC7H T55 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNP6 DNP DR6H DNPR6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNP56 DNPR7 DC0H T56 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP57 DNPR7 DC1H T57 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP58 DNPR7 DC2H T58 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP59 DNPR7 DC3H T59 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP60 DNPR7 DC4H T60 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP61 DNPR7 DC5H T61 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP62 DNPR7 DC6H T62 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNP63 DNPR7 DC7H T63 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNP7 DNP DR7H DNPR7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNP64 DNPR8 DC0H REFP VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNP8 DNP DR8H DNPR8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* DOWN BUS, N SIDE
* Wired by the mirror index. The select that reaches tap k on the P side reaches tap 64-k here.
XCOLDNN0 DNNR0 DC0H REFP VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN1 DNNR0 DC1H T63 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN2 DNNR0 DC2H T62 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN3 DNNR0 DC3H T61 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN4 DNNR0 DC4H T60 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN5 DNNR0 DC5H T59 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN6 DNNR0 DC6H T58 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN7 DNNR0 DC7H T57 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNN0 DNN DR0H DNNR0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNN8 DNNR1 DC0H T56 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN9 DNNR1 DC1H T55 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN10 DNNR1 DC2H T54 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN11 DNNR1 DC3H T53 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN12 DNNR1 DC4H T52 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN13 DNNR1 DC5H T51 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN14 DNNR1 DC6H T50 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN15 DNNR1 DC7H T49 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNN1 DNN DR1H DNNR1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNN16 DNNR2 DC0H T48 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN17 DNNR2 DC1H T47 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN18 DNNR2 DC2H T46 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN19 DNNR2 DC3H T45 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN20 DNNR2 DC4H T44 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN21 DNNR2 DC5H T43 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN22 DNNR2 DC6H T42 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN23 DNNR2 DC7H T41 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNN2 DNN DR2H DNNR2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNN24 DNNR3 DC0H T40 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN25 DNNR3 DC1H T39 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN26 DNNR3 DC2H T38 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN27 DNNR3 DC3H T37 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN28 DNNR3 DC4H T36 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN29 DNNR3 DC5H T35 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN30 DNNR3 DC6H T34 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN31 DNNR3 DC7H T33 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNN3 DNN DR3H DNNR3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNN32 DNNR4 DC0H T32 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN33 DNNR4 DC1H T31 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN34 DNNR4 DC2H T30 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN35 DNNR4 DC3H T29 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN36 DNNR4 DC4H T28 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN37 DNNR4 DC5H T27 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN38 DNNR4 DC6H T26 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN39 DNNR4 DC7H T25 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNN4 DNN DR4H DNNR4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNN40 DNNR5 DC0H T24 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN41 DNNR5 DC1H T23 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN42 DNNR5 DC2H T22 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN43 DNNR5 DC3H T21 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN44 DNNR5 DC4H T20 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN45 DNNR5 DC5H T19 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN46 DNNR5 DC6H T18 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN47 DNNR5 DC7H T17 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNN5 DNN DR5H DNNR5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNN48 DNNR6 DC0H T16 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN49 DNNR6 DC1H T15 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN50 DNNR6 DC2H T14 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN51 DNNR6 DC3H T13 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN52 DNNR6 DC4H T12 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN53 DNNR6 DC5H T11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN54 DNNR6 DC6H T10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN55 DNNR6 DC7H T9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNN6 DNN DR6H DNNR6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNN56 DNNR7 DC0H T8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN57 DNNR7 DC1H T7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN58 DNNR7 DC2H T6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN59 DNNR7 DC3H T5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN60 DNNR7 DC4H T4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN61 DNNR7 DC5H T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN62 DNNR7 DC6H T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XCOLDNN63 DNNR7 DC7H T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNN7 DNN DR7H DNNR7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XCOLDNN64 DNNR8 DC0H REFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=25 ps=25
XROWDNN8 DNN DR8H DNNR8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

.ends dac
