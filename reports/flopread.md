# A flip-flop's Q read by gates: the simulation beside STA

`python3 -m serec.sim.flopread reports/flopread.md` at commit 74df8c4: every case of serec.sim.flopread for each flip-flop form, simulated from the cells' R+C extractions at 20 MHz (18 reads a case and corner, D settled in PC's valleys) and timed by OpenSTA with the committed Liberty and the corner's SDC. Levels in V, slack in ns; a case is right when every read meets 1.6 / 0.1 V, and STA meets when the worst setup and hold slack to both output rails are at least 0.

| form | case | corner | reads right | worst high | worst low | STA setup | STA hold | simulation | STA | agree |
|---|---|---|---|---|---|---|---|---|---|---|
| iecrl_dffpc | series | tt | 18 of 18 | 1.7891 | 0.0006 | 8.9417 | 2.6892 | right | meets | yes |
| iecrl_dffpc | series | ss | 18 of 18 | 1.7862 | 0.0009 | 7.5922 | 2.5795 | right | meets | yes |
| iecrl_dffpc | buffered | tt | 18 of 18 | 1.7891 | 0.0006 | 8.3098 | 2.6892 | right | meets | yes |
| iecrl_dffpc | buffered | ss | 18 of 18 | 1.7862 | 0.0009 | 6.7681 | 2.5795 | right | meets | yes |
| iecrl_dffpc | valley | tt | 18 of 18 | 1.7891 | 0.0005 | 8.9417 | 2.6892 | right | meets | yes |
| iecrl_dffpc | valley | ss | 18 of 18 | 1.7862 | 0.0008 | 7.5922 | 2.5795 | right | meets | yes |
| iecrl_dffpc | chain | tt | 18 of 18 | 1.7891 | 0.0005 | 8.0486 | 2.6892 | right | meets | yes |
| iecrl_dffpc | chain | ss | 18 of 18 | 1.7862 | 0.0008 | 6.1210 | 2.5795 | right | meets | yes |
| iecrl_dff | series | tt | 15 of 18 | 0.0684 | 1.7894 | 9.1430 | 2.6892 | wrong | meets | no |
| iecrl_dff | series | ss | 14 of 18 | 0.0590 | 1.7868 | 8.3079 | 2.5795 | wrong | meets | no |
| iecrl_dff | buffered | tt | 18 of 18 | 1.7891 | 0.0006 | 9.1430 | 2.6892 | right | meets | yes |
| iecrl_dff | buffered | ss | 18 of 18 | 1.7862 | 0.0009 | 8.3079 | 2.5795 | right | meets | yes |
| iecrl_dff | valley | tt | 18 of 18 | 1.7887 | 0.0734 | 9.1430 | 2.6892 | right | meets | yes |
| iecrl_dff | valley | ss | 18 of 18 | 1.7855 | 0.0968 | 8.4588 | 2.5795 | right | meets | yes |
| iecrl_dff | chain | tt | 18 of 18 | 1.7891 | 0.0005 | 9.1430 | 2.6892 | right | meets | yes |
| iecrl_dff | chain | ss | 18 of 18 | 1.7862 | 0.0008 | 7.9534 | 2.5795 | right | meets | yes |

The cases:

- series: a gate reading Q directly in series with an input from a gate on the same ramp
- buffered: the same with a buffer on Q
- valley: a gate reading Q beside a primary input settled in the valley
- chain: a chain of two gates after Q
