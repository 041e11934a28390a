"""The hold bench of state-holding cells: the state graph and its walk (graph), the deck and the
figures (bench). Run by signoff as a [[bench]] command (`avlatch hold CELL`)."""
