.subckt quafold VCC VDDL VSS INP INN CLKP CLKN RST_N D0 D1 D2 D3 D4 D5 OVR UNR DCLK
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
XANA VCC VDDL VSS INP INN CLKP CLKN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 Z K OU DCLK
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 quafold_analog
XENC C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 Z K OU DCLK RST_N
+ D0 D1 D2 D3 D4 D5 OVR UNR VDDL VSS encoder_cosim
.ends quafold

* the converter up to the encoder's inputs
.subckt quafold_analog VCC VDDL VSS INP INN CLKP CLKN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 Z K OU DCLK
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
XFRONT VCC VDDL VSS INP INN CLKP CLKN CP0 CN0 CP1 CN1 CP2 CN2 CP3 CN3 CP4 CN4 CP5 CN5 CP6 CN6 CP7 CN7 CP8 CN8 CP9 CN9 CP10 CN10 CP11 CN11 CP12 CN12 CP13 CN13 CP14 CN14 CP15 CN15 CPZ CNZ CPK CNK CPOU CNOU DOUTP DOUTN
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 quafold_front

* CML TO CMOS
XL0 CP0 CN0 C0 VDDL VSS cml2cmos
XL1 CP1 CN1 C1 VDDL VSS cml2cmos
XL2 CP2 CN2 C2 VDDL VSS cml2cmos
XL3 CP3 CN3 C3 VDDL VSS cml2cmos
XL4 CP4 CN4 C4 VDDL VSS cml2cmos
XL5 CP5 CN5 C5 VDDL VSS cml2cmos
XL6 CP6 CN6 C6 VDDL VSS cml2cmos
XL7 CP7 CN7 C7 VDDL VSS cml2cmos
XL8 CP8 CN8 C8 VDDL VSS cml2cmos
XL9 CP9 CN9 C9 VDDL VSS cml2cmos
XL10 CP10 CN10 C10 VDDL VSS cml2cmos
XL11 CP11 CN11 C11 VDDL VSS cml2cmos
XL12 CP12 CN12 C12 VDDL VSS cml2cmos
XL13 CP13 CN13 C13 VDDL VSS cml2cmos
XL14 CP14 CN14 C14 VDDL VSS cml2cmos
XL15 CP15 CN15 C15 VDDL VSS cml2cmos
XLZ CPZ CNZ Z VDDL VSS cml2cmos
XLK CPK CNK K VDDL VSS cml2cmos
XLOU CPOU CNOU OU VDDL VSS cml2cmos
* the replica's outputs enter crossed, so DCLK is the inverted clock and rises mid-window
XLD DOUTN DOUTP DCLK VDDL VSS cml2cmos

.ends quafold_analog

* the converter up to the comparators' current outputs
.subckt quafold_front VCC VDDL VSS INP INN CLKP CLKN CP0 CN0 CP1 CN1 CP2 CN2 CP3 CN3 CP4 CN4 CP5 CN5 CP6 CN6 CP7 CN7 CP8 CN8 CP9 CN9 CP10 CN10 CP11 CN11 CP12 CN12 CP13 CN13 CP14 CN14 CP15 CN15 CPZ CNZ CPK CNK CPOU CNOU DOUTP DOUTN
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
XRING VCC VDDL VSS INP INN M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15 M16 M17 M18 M19 M20 M21 M22 M23 M24 M25 M26 M27 M28 M29 M30 M31 ZP ZN KP KN OUP OUN NB
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 quafold_ring

* CLOCK
XCLK CLKP CLKN CKP0 CKP1 CKP2 CKP3 CKP4 CKP5 CKP6 CKP7 CKP8 CKP9 CKP10 CKP11 CKP12 CKP13 CKP14 CKP15 CKP16 CKP17 CKP18
+ CKN0 CKN1 CKN2 CKN3 CKN4 CKN5 CKN6 CKN7 CKN8 CKN9 CKN10 CKN11 CKN12 CKN13 CKN14 CKN15 CKN16 CKN17 CKN18 DOUTP DOUTN VCC VSS NB clock_buffer

* COMPARATORS
* fine comparator m sees ring node m against node m + 16
XC0 M0 M16 CKP0 CKN0 CP0 CN0 VCC VSS NB comparator
XC1 M1 M17 CKP1 CKN1 CP1 CN1 VCC VSS NB comparator
XC2 M2 M18 CKP2 CKN2 CP2 CN2 VCC VSS NB comparator
XC3 M3 M19 CKP3 CKN3 CP3 CN3 VCC VSS NB comparator
XC4 M4 M20 CKP4 CKN4 CP4 CN4 VCC VSS NB comparator
XC5 M5 M21 CKP5 CKN5 CP5 CN5 VCC VSS NB comparator
XC6 M6 M22 CKP6 CKN6 CP6 CN6 VCC VSS NB comparator
XC7 M7 M23 CKP7 CKN7 CP7 CN7 VCC VSS NB comparator
XC8 M8 M24 CKP8 CKN8 CP8 CN8 VCC VSS NB comparator
XC9 M9 M25 CKP9 CKN9 CP9 CN9 VCC VSS NB comparator
XC10 M10 M26 CKP10 CKN10 CP10 CN10 VCC VSS NB comparator
XC11 M11 M27 CKP11 CKN11 CP11 CN11 VCC VSS NB comparator
XC12 M12 M28 CKP12 CKN12 CP12 CN12 VCC VSS NB comparator
XC13 M13 M29 CKP13 CKN13 CP13 CN13 VCC VSS NB comparator
XC14 M14 M30 CKP14 CKN14 CP14 CN14 VCC VSS NB comparator
XC15 M15 M31 CKP15 CKN15 CP15 CN15 VCC VSS NB comparator
XCZ ZP ZN CKP16 CKN16 CPZ CNZ VCC VSS NB comparator
XCK KP KN CKP17 CKN17 CPK CNK VCC VSS NB comparator
XCOU OUN OUP CKP18 CKN18 CPOU CNOU VCC VSS NB comparator
.ends quafold_front

* input buffers, strings, folders and ring: the converter up to the comparators' inputs
.subckt quafold_ring VCC VDDL VSS INP INN M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15 M16 M17 M18 M19 M20 M21 M22 M23 M24 M25 M26 M27 M28 M29 M30 M31 ZP ZN KP KN OUP OUN NB
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3

* BIAS
XBIAS VCC VSS NB NS NPTAT bias

* INPUT BUFFERS AND REFERENCE STRINGS
XBUFP INP TP0 VCC VSS NB input_buffer
XBUFN INN TN0 VCC VSS NB input_buffer
XSTRP TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 VSS NS ref_string
XSTRN TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 VSS NS ref_string

* FINE FOLDERS AND RING
XCORE TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18
+ TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15 M16 M17 M18 M19 M20 M21 M22 M23 M24 M25 M26 M27 M28 M29 M30 M31
+ VCC VSS NB fold_core

* FOLDER OFFSET TRIM
* code 7 trims nothing; a higher code lowers the folder's first output against its second
XTRIM0 TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 M0 M16 VCC VDDL VSS NPTAT trim_dac
XTRIM1 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 M4 M20 VCC VDDL VSS NPTAT trim_dac
XTRIM2 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 M8 M24 VCC VDDL VSS NPTAT trim_dac
XTRIM3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 M12 M28 VCC VDDL VSS NPTAT trim_dac

* COARSE FOLDERS
* Z crosses at x = 32; its second stage is held off by the string's own drop
* dummies and held stages sit near the string tops, which keeps their off devices under 1.5 V of VCE
XZ TP9 TN9 TP8 TP0 TP0 TP8 ZP ZN VCC VSS NB coarse_folder
* K is high between x = 24 and 40
XK TP7 TN11 TP11 TN7 TN0 TN8 KP KN VCC VSS NB coarse_folder
* OU is high below x = 4 and above x = 60, so its comparator takes the outputs crossed
XOU TP2 TN16 TP16 TN2 TP1 TP9 OUP OUN VCC VSS NB coarse_folder
.ends quafold_ring

* BLOCKS
.include bias.sp
.include input_buffer.sp
.include ref_string.sp
.include fold_core.sp
.include trim_dac.sp
.include coarse_folder.sp
.include clock_buffer.sp
.include comparator.sp
.include cml2cmos.sp
.include ../benches/encoder_cosim.inc
