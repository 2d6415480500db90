<!-- Generated from rtl/erdwin.rdl by peakrdl-markdown 1.0.3 (make regs); do not edit. -->
<!---
Markdown description for SystemRDL register map.

Don't override. Generated from: erdwin_regs
  - rtl/erdwin.rdl
-->

## erdwin_regs address map

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0x3C

|Offset|Identifier|  Name  |
|------|----------|--------|
| 0x00 |   CTRL   |  CTRL  |
| 0x04 |  STATUS  | STATUS |
| 0x08 |   CODES  |  CODES |
| 0x0C |   TRIMS  |  TRIMS |
| 0x10 |  TRIMS_M | TRIMS_M|
| 0x14 |   SLIP   |  SLIP  |
| 0x18 | ERR_EVEN |ERR_EVEN|
| 0x1C |  ERR_ODD | ERR_ODD|
| 0x20 |   BITS   |  BITS  |
| 0x24 | SCAN_CFG |SCAN_CFG|
| 0x28 |  MAP_SEL | MAP_SEL|
| 0x2C | MAP_DATA |MAP_DATA|
| 0x30 |   SCANS  |  SCANS |
| 0x34 |  CENTRE  | CENTRE |
| 0x38 |    DCC   |   DCC  |

### CTRL register

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0x4

<p>Bring-up start and the live settings.</p>

|Bits| Identifier |Access|Reset|Name|
|----|------------|------|-----|----|
|  0 |    start   |  rw  | 0x0 |  — |
|  1 |  track_en  |  rw  | 0x1 |  — |
|  2 |   live_en  |  rw  | 0x1 |  — |
| 5:4|   tx_mode  |  rw  | 0x2 |  — |
|  6 |  chk_mode  |  rw  | 0x1 |  — |
|  7 |  override  |  rw  | 0x0 |  — |
|  8 |clear_counts|  rw  | 0x0 |  — |
|  9 |   dcc_en   |  rw  | 0x1 |  — |

#### start field

<p>Write 1: start bring-up (restarts it from calibration in any state).</p>

#### track_en field

<p>Live mode: ddly follows the mapped centre one code a scan.</p>

#### live_en field

<p>After word alignment, scan under live traffic.</p>

#### tx_mode field

<p>Live TX source: 0 bench word, 1 PRBS-7, 2 PRBS-31, 3 training word.</p>

#### chk_mode field

<p>Checkers: 0 PRBS-7, 1 PRBS-31 (outside training).</p>

#### override field

<p>Codes from CODES, TRIMS, TRIMS_M and DCC while the sequencer is idle.</p>

#### clear_counts field

<p>Write 1: clear ERR_EVEN, ERR_ODD and BITS.</p>

#### dcc_en field

<p>Duty-cycle loop: one walk in bring-up after the codes are set to the trained centre, then the code holds. With this bit 0 a start leaves DCC.code at 16.</p>

### STATUS register

- Absolute Address: 0x4
- Base Offset: 0x4
- Size: 0x4

<p>Sequencer state and the status bit of each step.</p>

|Bits|  Identifier  |Access|Reset|Name|
|----|--------------|------|-----|----|
| 3:0|     state    |   r  |  —  |  — |
|  4 |     done     |   r  |  —  |  — |
|  5 |  cal_fail_e  |   r  |  —  |  — |
|  6 |  cal_fail_o  |   r  |  —  |  — |
|10:7|  cal_fail_m  |   r  |  —  |  — |
| 11 |  place_fail  |   r  |  —  |  — |
| 12 |   scan_fail  |   r  |  —  |  — |
| 13 |  centre_fail |   r  |  —  |  — |
| 14 |  align_fail  |   r  |  —  |  — |
| 15 |     drift    |   r  |  —  |  — |
| 16 |   code_end   |   r  |  —  |  — |
| 17 |  mon_realign |   r  |  —  |  — |
| 18 |mon_align_fail|   r  |  —  |  — |
| 19 |    retrain   |   r  |  —  |  — |
| 20 |   dcc_fail   |   r  |  —  |  — |
| 21 |   dcc_done   |   r  |  —  |  — |

#### state field

<p>Sequencer state: 0 idle, 1 cal, 2 place, 3 monitor align, 4 scan, 5 centre, 7 set codes, 8 word align, 9 live scan, 10 live track, 11 done, 12 fail, 13 duty-cycle loop (6 unused).</p>

#### done field

<p>Bring-up reached word alignment.</p>

#### cal_fail_e field

<p>Even slicer: no toggle within the trim range or time-out; trim left at 32.</p>

#### cal_fail_o field

<p>Odd slicer: as cal_fail_e.</p>

#### cal_fail_m field

<p>Monitor slicer, one bit a band (bit 7 band 0).</p>

#### place_fail field

<p>Placement found no clean ddly code; codes at their reset values.</p>

#### scan_fail field

<p>A scan point counted no word for 4,096 cycles: in training bring-up fails; in live mode the map keeps its columns and tracking goes on.</p>

#### centre_fail field

<p>Centring failed after the last scan; codes at their reset values.</p>

#### align_fail field

<p>No slip gave 16 training words in a row before the time-out.</p>

#### drift field

<p>The mapped centre is 2 or more codes from the data codes.</p>

#### code_end field

<p>Sticky: a live centre reached a code end.</p>

#### mon_realign field

<p>Sticky: the monitor re-aligned after its data-code column read closed.</p>

#### mon_align_fail field

<p>The monitor's rotation search found no alignment.</p>

#### retrain field

<p>Sticky: retrain before the margin runs out. A live centre came within SCAN_CFG.retrain_room codes of a code end or 6 codes from ddly, the data code's eye left the map, or 16 live scans in a row were starved or timed out.</p>

#### dcc_fail field

<p>Sticky: the duty-cycle loop pushed past a code end (0 or 31) or walked 20 steps; DCC.code is restored to 16 and bring-up goes on.</p>

#### dcc_done field

<p>The duty-cycle loop's walk ended (settled, or failed with dcc_fail).</p>

### CODES register

- Absolute Address: 0x8
- Base Offset: 0x8
- Size: 0x4

<p>Delay and reference codes. Writes act only with CTRL.override set and the sequencer idle; reads give the codes driven.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 5:0 |   ddly   |  rw  | 0x0 |  — |
| 13:8|   dref   |  rw  | 0x1C|  — |
|21:16|   mdly   |  rw  | 0x0 |  — |
|29:24|   mref   |  rw  | 0x1C|  — |

#### ddly field

<p>Data delay line code.</p>

#### dref field

<p>Data reference code.</p>

#### mdly field

<p>Monitor delay line code.</p>

#### mref field

<p>Monitor reference code.</p>

### TRIMS register

- Absolute Address: 0xC
- Base Offset: 0xC
- Size: 0x4

<p>Data slicer trims, offset-binary; rw as CODES.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 5:0|  trim_e  |  rw  | 0x20|  — |
|13:8|  trim_o  |  rw  | 0x20|  — |

#### trim_e field

<p>Even slicer trim.</p>

#### trim_o field

<p>Odd slicer trim.</p>

### TRIMS_M register

- Absolute Address: 0x10
- Base Offset: 0x10
- Size: 0x4

<p>Monitor slicer trim of each mref band (0..15, 16..31, 32..47, 48..63); rw as CODES.</p>

| Bits|Identifier|Access|Reset|Name|
|-----|----------|------|-----|----|
| 5:0 |   band0  |  rw  | 0x20|  — |
| 13:8|   band1  |  rw  | 0x20|  — |
|21:16|   band2  |  rw  | 0x20|  — |
|29:24|   band3  |  rw  | 0x20|  — |

#### band0 field

<p>Band 0 trim.</p>

#### band1 field

<p>Band 1 trim.</p>

#### band2 field

<p>Band 2 trim.</p>

#### band3 field

<p>Band 3 trim.</p>

### SLIP register

- Absolute Address: 0x14
- Base Offset: 0x14
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 4:0|   slip   |   r  |  —  |  — |

#### slip field

<p>Bit slip of rx_word.</p>

### ERR_EVEN register

- Absolute Address: 0x18
- Base Offset: 0x18
- Size: 0x4

<p>Saturating count of checker flags on even-slicer bits (a lone bit error flags three times).</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|31:0|   count  |   r  |  —  |  — |

### ERR_ODD register

- Absolute Address: 0x1C
- Base Offset: 0x1C
- Size: 0x4

<p>Saturating count of checker flags on odd-slicer bits.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|31:0|   count  |   r  |  —  |  — |

### BITS register

- Absolute Address: 0x20
- Base Offset: 0x20
- Size: 0x4

<p>Saturating count of bits checked, even and odd.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|31:0|   count  |   r  |  —  |  — |

### SCAN_CFG register

- Absolute Address: 0x24
- Base Offset: 0x24
- Size: 0x4

| Bits| Identifier |Access|Reset|Name|
|-----|------------|------|-----|----|
| 15:0| scan_words |  rw  | 0x8 |  — |
|23:16|  open_max  |  rw  | 0x0 |  — |
|29:24|retrain_room|  rw  | 0x8 |  — |

#### scan_words field

<p>Words counted at each scan point (16 monitor bits a word); 0 counts as 1. A point reads error rates down to about 1/(16 scan_words); below 8 words a crossing can read open.</p>

#### open_max field

<p>A point is open when the disagreements of one of the monitor's five comparisons are at most this; keep it under scan_words, or crossings read open.</p>

#### retrain_room field

<p>STATUS.retrain rises when a live centre is fewer than this many codes from a code end; 0 leaves the other causes only; above 12 it can rise right after training.</p>

### MAP_SEL register

- Absolute Address: 0x28
- Base Offset: 0x28
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 5:0|   phase  |  rw  | 0x0 |  — |

#### phase field

<p>Phase code read through MAP_DATA.</p>

### MAP_DATA register

- Absolute Address: 0x2C
- Base Offset: 0x2C
- Size: 0x4

<p>Eye map entry of the phase in MAP_SEL.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 5:0|    lo    |   r  |  —  |  — |
|13:8|    hi    |   r  |  —  |  — |
| 16 |   open   |   r  |  —  |  — |
| 17 |   valid  |   r  |  —  |  — |

#### lo field

<p>Lowest open threshold code.</p>

#### hi field

<p>Highest open threshold code.</p>

#### open field

<p>The column has an open point.</p>

#### valid field

<p>The column has been written since start.</p>

### SCANS register

- Absolute Address: 0x30
- Base Offset: 0x30
- Size: 0x4

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
|15:0|   count  |   r  |  —  |  — |

#### count field

<p>Completed scans since start, saturating.</p>

### CENTRE register

- Absolute Address: 0x34
- Base Offset: 0x34
- Size: 0x4

<p>The last mapped centre.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 5:0|   phase  |   r  |  —  |  — |
|13:8| threshold|   r  |  —  |  — |

### DCC register

- Absolute Address: 0x38
- Base Offset: 0x38
- Size: 0x4

<p>Duty-cycle trim on the data line's dckb path; rw as CODES.</p>

|Bits|Identifier|Access|Reset|Name|
|----|----------|------|-----|----|
| 4:0|   code   |  rw  | 0x10|  — |

#### code field

<p>Trim code, offset-binary: 16 nominal, a larger code makes dckb later (0.37 to 1.0 ps a code).</p>
