kilmaj::describe maj3_1 {
    inputs {A B C}
    outputs {X {(A&B) | (A&C) | (B&C)}}
}
