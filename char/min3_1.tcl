kilmaj::describe min3_1 {
    inputs {A B C}
    outputs {Y {!((A&B) | (A&C) | (B&C))}}
}
