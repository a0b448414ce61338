# bx_ecdl_carry_x1: the differential NMOS tree

Built with the procedure of Self-Timed Arithmetic Structures in CMOS Differential Logic, §7.2.2
(after Chu and Pulfrey), steps 1-4. Q = CO, Q_N = CO_N (architecture §4.1): under CO sits the
0-list tree (it pulls CO's node when the carry is 0), under CO_N the 1-list tree. The netlist
`bx_ecdl_carry_x1.spice` follows the table in the last section device for device.
`tools/switch_level.py` proves the result over every legal vector (`make check-switch`).

## Step 1: truth table

The tree sees only A, B, CI and their complement rails; START_N and DI_N act on the enable
network and the presets, not on the tree. Variable order: A, B, then CI last (the carry-in
rail, thesis §6.3.1, (6.2): CO = AB + (A xor B) CI).

| A | B | CI | CO | CO_N |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 1 | 0 |

## Step 2: the four lists

Each assignment of A, B leaves CO as a function of CI alone: 0, 1, CI (`01`: 0 at CI = 0,
1 at CI = 1) or !CI (`10`).

| A B | CO at CI = 0, 1 | list |
|---|---|---|
| 0 0 | 0 0 | 0-list |
| 0 1 | 0 1 | 01-list |
| 1 0 | 0 1 | 01-list |
| 1 1 | 1 1 | 1-list |

1-list {11}; 0-list {00}; 01-list {01, 10}; 10-list empty.

## Step 3: reduced table

No two entries of one list differ in one variable (01 and 10 differ in both), so no entry
merges. Entries with a common prefix share it: A is the first variable of every entry, so one A
pair serves all four; each A branch holds one B pair.

| entry | path from VSS | ends on |
|---|---|---|
| 1-list A.B | A, B | CO_N |
| 0-list A_N.B_N | A_N, B_N | CO |
| 01-list A.B_N | A, B_N | nm, then CI to CO_N and CI_N to CO |
| 01-list A_N.B | A_N, B | nm (shared with the entry above) |

## Step 4: the tree (general network of thesis figure 7.5)

The figure itself is not legible in our copy of the thesis; step 4 is read as above: each
entry is a series path of its variables from VSS, 1-list paths end on the rail pulled when the
function is 1 (CO_N), 0-list paths on the other (CO), and 01-list paths on one node that a CI
pair splits (CI to CO_N, CI_N to CO). Both 01-list entries end on the same node nm.

```
  CO_N           CO_N      CO             CO
   |                \      /               |
 XTB1 B        XTC CI      XTCN CI_N    XTBN0 B_N
   |                  \  /                 |
   |                   nm                  |
   |                  /  \                 |
   |       XTBN1 B_N      XTB0 B           |
   |           |             |             |
   na ---------+             +------------ nan
   |                                       |
 XTA A                                  XTAN A_N
   |                                       |
  VSS                                     VSS
```

| device | gate | drain | source | tree | list entry |
|---|---|---|---|---|---|
| XTA | A | na | VSS | both (shared) | 1-list A.B, 01-list A.B_N |
| XTAN | A_N | nan | VSS | both (shared) | 0-list A_N.B_N, 01-list A_N.B |
| XTB1 | B | CO_N | na | under CO_N | 1-list A.B |
| XTBN1 | B_N | nm | na | both (shared) | 01-list A.B_N |
| XTB0 | B | nm | nan | both (shared) | 01-list A_N.B |
| XTBN0 | B_N | CO | nan | under CO | 0-list A_N.B_N |
| XTC | CI | CO_N | nm | under CO_N | 01-list, CI = 1 |
| XTCN | CI_N | CO | nm | under CO | 01-list, CI = 0 |

8 NMOS, at most 3 in series (A, B, CI). The two trees written apart (the generator case
`tests/cases/gen/ecdl_carry.spice`) take 12. Under CO: {XTAN, XTBN0} and {XTA or XTAN, XTBN1 or
XTB0, XTCN}; under CO_N: {XTA, XTB1} and {..., XTC}.

Check, one path per vector (legal rails): A = 1, B = 0, CI = 1 conducts VSS-XTA-na-XTBN1-nm-XTC-
CO_N, so CO_N stays low and CO rises (maj = 1). CO and CO_N meet only through XTC and XTCN
together, which needs CI = CI_N = 1, outside `legal.txt`. With CI = CI_N = 0 and A != B no tree
conducts: the enable network keeps such a bit unpowered while DI_N is high (it waits), and
`legal.txt` excludes DI_N low there (DR-1).
