# sampler_pair: threshold search in the bench

The sampler bench finds each threshold with a successive-approximation search built from B sources. Two faults came up while writing it.

- Integer tests on the decision count failed. The count was read back as a node voltage, and the expression evaluator returned 5 - 1.4e-14 where 5 was expected, so the end of a segment was never seen and the search skipped its jump to the next code. The count is now taken from time, and every comparison has half a count of margin.
- In the control block, '<' and '>' are parsed as redirections. A test like `let ok = (rr > 0)` wrote a file named after the right-hand side. The block uses lt, gt, ge and le.

A search that ends at the edge of its window is counted as failed, and the trim figures are then not printed.
