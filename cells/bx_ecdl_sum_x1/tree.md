# bx_ecdl_sum_x1: the differential NMOS tree

Built with the procedure of Self-Timed Arithmetic Structures in CMOS Differential Logic, §7.2.2
(after Chu and Pulfrey), steps 1-4. Q = S, Q_N = S_N (architecture §4.1): under S sits the
0-list tree (it pulls S's node when the sum is 0), under S_N the 1-list tree. The netlist
`bx_ecdl_sum_x1.spice` follows the table in the last section device for device.
`tools/switch_level.py` proves the result over every legal vector (`make check-switch`).

## Step 1: truth table

Variable order A, B, then CI last (thesis §6.3.1, (6.2): S = (AB + A_N B_N) CI + (A_N B + A B_N) CI_N).

| A | B | CI | S | S_N |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 0 |

## Step 2: the four lists

| A B | S at CI = 0, 1 | list |
|---|---|---|
| 0 0 | 0 1 | 01-list |
| 0 1 | 1 0 | 10-list |
| 1 0 | 1 0 | 10-list |
| 1 1 | 0 1 | 01-list |

1-list and 0-list empty; 01-list {00, 11}; 10-list {01, 10}.

## Step 3: reduced table

No two entries of one list differ in one variable, so none merges. A heads every entry: one A
pair; each A branch holds one B pair; the two 01-list entries end on one node n01 and the two
10-list entries on one node n10.

| entry | path from VSS | ends on |
|---|---|---|
| 01-list A.B | A, B | n01 |
| 01-list A_N.B_N | A_N, B_N | n01 |
| 10-list A.B_N | A, B_N | n10 |
| 10-list A_N.B | A_N, B | n10 |
| n01 | CI to S_N, CI_N to S | (S = CI) |
| n10 | CI to S, CI_N to S_N | (S = !CI) |

## Step 4: the tree (general network of thesis figure 7.5)

The figure itself is not legible in our copy of the thesis; step 4 is read as for the carry
(`cells/bx_ecdl_carry_x1/tree.md`): 01-list paths end on a node that a CI pair splits with CI
to the rail pulled when the function is 1 (S_N); 10-list paths on a node split the other way.

```
     S_N      S              S       S_N
       \     /                \      /
  XTC1 CI  XTCN1 CI_N    XTC0 CI  XTCN0 CI_N
         \ /                    \ /
         n01                    n10
        /   \                  /   \
  XTB1 B   XTBN0 B_N    XTBN1 B_N  XTB0 B
      |        |            |        |
      na       nan          na       nan      (na, nan: one node each)
      |        |
    XTA A   XTAN A_N
      |        |
     VSS      VSS
```

| device | gate | drain | source | tree | list entry |
|---|---|---|---|---|---|
| XTA | A | na | VSS | both (shared) | 01-list A.B, 10-list A.B_N |
| XTAN | A_N | nan | VSS | both (shared) | 01-list A_N.B_N, 10-list A_N.B |
| XTB1 | B | n01 | na | both (shared) | 01-list A.B |
| XTBN1 | B_N | n10 | na | both (shared) | 10-list A.B_N |
| XTB0 | B | n10 | nan | both (shared) | 10-list A_N.B |
| XTBN0 | B_N | n01 | nan | both (shared) | 01-list A_N.B_N |
| XTC1 | CI | S_N | n01 | under S_N | 01-list, CI = 1 (S = 1) |
| XTCN1 | CI_N | S | n01 | under S | 01-list, CI = 0 (S = 0) |
| XTC0 | CI | S | n10 | under S | 10-list, CI = 1 (S = 0) |
| XTCN0 | CI_N | S_N | n10 | under S_N | 10-list, CI = 0 (S = 1) |

10 NMOS, 3 in series, the same ten-device XOR3 as the generator case
`tests/cases/gen/ecdl_sum.spice` with CI moved from VSS to the rails (the case has A at the
rails). Every vector with legal rails conducts through exactly one CI device; S and S_N meet
only through both devices of one CI pair, which needs CI = CI_N = 1, outside `legal.txt`. With
CI = CI_N = 0 no tree conducts, so `legal.txt` holds EN_N high there (DR-1).
