# dline: y in antiphase with a when the node count was even

**What failed.** With the input stage and ten driven nodes (the first proposal), n10 is the
inverse of a, so the proposal's splitter (y behind two inverters) gave a y that fell on a's
rising edge, while the link model takes dck from ckd's rising edge. Swapping the splitter's
paths fixed that line, and then put y in antiphase again once the chain grew to 23 nodes.
A first scratch splitter also had its transmission gate wired with the node on the gates,
which made y and yb equal.

**Fix.** An odd node count: with 23 driven nodes, n1 and every odd node follow a, and the
proposal's splitter holds as written (y = n23 through two inverters, yb through the
always-on transmission gate and one inverter). tb_dline measures a's rising edge to y's.
