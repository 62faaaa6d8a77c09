use std::collections::{BTreeMap, BTreeSet};

use nalgebra::DVector;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Singular {
    // index of an unknown with no branch to a fixed node
    Unreached(usize),
    Pivot,
}

pub type Solve = Box<dyn Fn(&DVector<f64>) -> DVector<f64>>;
pub type Factorise = fn(&Symmetric) -> Result<Solve, Singular>;

// stamped branch by branch, rows keep their diagonal
#[derive(Clone, Debug)]
pub struct Symmetric {
    rows: Vec<BTreeMap<usize, f64>>,
    fixed: Vec<bool>,
}

impl Symmetric {
    pub fn new(size: usize) -> Self {
        Self { rows: (0..size).map(|i| BTreeMap::from([(i, 0.0)])).collect(), fixed: vec![false; size] }
    }

    pub fn size(&self) -> usize {
        self.rows.len()
    }

    pub fn between(&mut self, a: usize, b: usize, value: f64) {
        if a == b {
            return;
        }
        for (i, j) in [(a, b), (b, a)] {
            *self.rows[i].entry(i).or_default() += value;
            *self.rows[i].entry(j).or_default() -= value;
        }
    }

    pub fn to_fixed(&mut self, i: usize, value: f64) {
        *self.rows[i].entry(i).or_default() += value;
        self.fixed[i] = true;
    }

    pub fn multiply(&self, x: &DVector<f64>) -> DVector<f64> {
        DVector::from_iterator(self.size(), self.rows.iter().map(|row| row.iter().map(|(&j, &value)| value * x[j]).sum()))
    }

    // Checked on the branches rather than on the pivots, because a floating
    // part can leave a pivot of rounding noise instead of an exact zero.
    fn unreached(&self) -> Option<usize> {
        let mut seen = self.fixed.clone();
        let mut stack: Vec<usize> = (0..self.size()).filter(|&i| seen[i]).collect();
        while let Some(i) = stack.pop() {
            for &j in self.rows[i].keys() {
                if !seen[j] {
                    seen[j] = true;
                    stack.push(j);
                }
            }
        }
        seen.iter().position(|&s| !s)
    }

    // LDL^T without pivoting, which also takes the indefinite matrices of
    // negative resistors. The unknown of least remaining degree goes first,
    // lowest index on a tie, so a chain or a tree is factored without fill.
    pub fn factor(&self) -> Result<Factor, Singular> {
        if let Some(i) = self.unreached() {
            return Err(Singular::Unreached(i));
        }
        let mut rows = self.rows.clone();
        let mut queue: BTreeSet<(usize, usize)> = rows.iter().enumerate().map(|(i, row)| (row.len(), i)).collect();
        let mut steps = Vec::with_capacity(rows.len());
        while let Some((_, pivot)) = queue.pop_first() {
            let mut row = std::mem::take(&mut rows[pivot]);
            let value = row.remove(&pivot).unwrap_or(0.0);
            if value == 0.0 || !value.is_finite() {
                return Err(Singular::Pivot);
            }
            let multipliers: Vec<(usize, f64)> = row.iter().map(|(&i, &a)| (i, a / value)).collect();
            for &(i, _) in &multipliers {
                queue.remove(&(rows[i].len(), i));
                rows[i].remove(&pivot);
            }
            for &(i, multiplier) in &multipliers {
                for (&j, &a) in &row {
                    *rows[i].entry(j).or_default() -= multiplier * a;
                }
            }
            for &(i, _) in &multipliers {
                queue.insert((rows[i].len(), i));
            }
            steps.push(Step { pivot, value, multipliers });
        }
        Ok(Factor { steps })
    }

    #[cfg(test)]
    pub fn dense(&self) -> nalgebra::DMatrix<f64> {
        let mut matrix = nalgebra::DMatrix::zeros(self.size(), self.size());
        for (i, row) in self.rows.iter().enumerate() {
            for (&j, &value) in row {
                matrix[(i, j)] = value;
            }
        }
        matrix
    }
}

#[derive(Clone, Debug)]
struct Step {
    pivot: usize,
    value: f64,
    multipliers: Vec<(usize, f64)>,
}

#[derive(Clone, Debug)]
pub struct Factor {
    steps: Vec<Step>,
}

impl Factor {
    pub fn solve(&self, rhs: &DVector<f64>) -> DVector<f64> {
        let mut x = rhs.clone();
        for step in &self.steps {
            let value = x[step.pivot];
            for &(i, multiplier) in &step.multipliers {
                x[i] -= multiplier * value;
            }
        }
        for step in self.steps.iter().rev() {
            x[step.pivot] = x[step.pivot] / step.value - step.multipliers.iter().map(|&(i, multiplier)| multiplier * x[i]).sum::<f64>();
        }
        x
    }
}

pub fn sparse(matrix: &Symmetric) -> Result<Solve, Singular> {
    let factor = matrix.factor()?;
    Ok(Box::new(move |rhs| factor.solve(rhs)))
}

// dense LU reference for tests
#[cfg(test)]
pub fn dense(matrix: &Symmetric) -> Result<Solve, Singular> {
    let lu = matrix.dense().lu();
    if !lu.is_invertible() {
        return Err(Singular::Pivot);
    }
    Ok(Box::new(move |rhs| lu.solve(rhs).unwrap()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-12 * expected.abs()
    }

    // a loop, a branch, a negative conductance and a node tied twice
    fn mesh(order: &[usize]) -> Symmetric {
        let mut matrix = Symmetric::new(order.len());
        matrix.to_fixed(order[0], 0.5);
        matrix.between(order[0], order[1], 2.0);
        matrix.between(order[1], order[2], 0.25);
        matrix.between(order[2], order[0], 1.5);
        matrix.between(order[2], order[3], 4.0);
        matrix.between(order[3], order[4], 3.0);
        matrix.between(order[1], order[4], -0.1);
        matrix.to_fixed(order[4], 0.01);
        matrix.to_fixed(order[4], 0.02);
        matrix
    }

    #[test]
    fn solves_match_the_dense_lu_in_every_numbering() {
        for order in [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0], [2, 0, 4, 1, 3]] {
            let matrix = mesh(&order);
            let rhs = DVector::from_vec(vec![1.0, -2.0, 0.5, 3.0, 0.0]);
            let sparse = sparse(&matrix).unwrap()(&rhs);
            let dense = dense(&matrix).unwrap()(&rhs);
            for i in 0..5 {
                assert!(close(sparse[i], dense[i]), "order {order:?}, unknown {i}: {:e} against {:e}", sparse[i], dense[i]);
            }
            let back = matrix.multiply(&sparse);
            assert!((back - rhs).amax() < 1e-12, "order {order:?}");
        }
    }

    #[test]
    fn tree_has_no_fill() {
        let mut matrix = Symmetric::new(7);
        matrix.to_fixed(0, 1.0);
        for (a, b) in [(0, 1), (1, 2), (1, 3), (0, 4), (4, 5), (5, 6)] {
            matrix.between(a, b, 1.0);
        }
        let factor = matrix.factor().unwrap();
        let entries: usize = factor.steps.iter().map(|s| s.multipliers.len()).sum();
        assert_eq!(entries, 6);
    }

    #[test]
    fn floating_part_fails_in_either_numbering() {
        for (tied, lost) in [(0, 2), (2, 0)] {
            let mut matrix = Symmetric::new(4);
            matrix.to_fixed(tied, 1.0);
            matrix.between(tied, tied + 1, 1.0);
            matrix.between(lost, lost + 1, 1.0);
            assert_eq!(matrix.factor().unwrap_err(), Singular::Unreached(lost), "lost {lost}");
            assert!(dense(&matrix).is_err(), "lost {lost}");
        }
    }

    #[test]
    fn cancelled_pivot_fails() {
        let mut matrix = Symmetric::new(2);
        matrix.to_fixed(0, 1.0);
        matrix.to_fixed(0, -1.0);
        matrix.between(0, 1, 1.0);
        assert_eq!(matrix.factor().unwrap_err(), Singular::Pivot);
        let mut matrix = Symmetric::new(1);
        matrix.to_fixed(0, f64::NAN);
        assert_eq!(matrix.factor().unwrap_err(), Singular::Pivot);
    }
}
